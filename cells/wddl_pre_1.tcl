cell wddl_pre_1 {
    stage D_n {D}
    stage Y_T {D_n+PRE}
    stage Y_F {D+PRE}
}
