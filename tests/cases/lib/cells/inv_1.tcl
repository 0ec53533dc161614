cell inv_1 {
    stage Y {A}
}
