cell middraw_1 {
    stage Y {A*B}
}
