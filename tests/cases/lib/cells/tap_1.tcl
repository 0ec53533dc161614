cell tap_1 {
    template tap
}
