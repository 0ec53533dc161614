cell conb_1 {
    template conb
}
