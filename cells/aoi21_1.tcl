cell aoi21_1 {
    stage Y {A1*A2+B1}
}
