cell highdraw_1 {
    stage Y {A}
}
