set wref_n 0.420
set wref_p [expr {1.420
