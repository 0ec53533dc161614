cell nor2_1 {
    stage Y {A+B}
}
