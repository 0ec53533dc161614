cell fill_1 {
    template fill
}
