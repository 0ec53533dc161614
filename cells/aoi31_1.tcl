cell aoi31_1 {
    stage Y {A1*A2*A3+B1}
}
