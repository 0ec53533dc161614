cell clash_1 {
    template tap
}
