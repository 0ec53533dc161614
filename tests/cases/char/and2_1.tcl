cell and2_1 {
    stage y_n {A*B}
    stage X {y_n}
}
