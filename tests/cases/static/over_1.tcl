cell over_1 {
    template tap
}
