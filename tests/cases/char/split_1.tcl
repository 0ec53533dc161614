cell split_1 {
    stage Y {A}
    stage Z {A} -drive 2
}
