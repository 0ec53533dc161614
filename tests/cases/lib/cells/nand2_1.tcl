cell nand2_1 {
    stage Y {A*B}
}
