cell lowdraw_1 {
    stage Y {A}
}
