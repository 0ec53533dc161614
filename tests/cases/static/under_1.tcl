cell under_1 {
    template tap
}
