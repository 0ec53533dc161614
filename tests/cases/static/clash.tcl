cell clash {
    stage Y {A}
}
