cell garbled_1 {
    stage Y {A*}
}
