cell other_1 {
    stage Y {A}
}
