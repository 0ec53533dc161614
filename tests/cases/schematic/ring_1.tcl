cell ring_1 {
    template ring
}
