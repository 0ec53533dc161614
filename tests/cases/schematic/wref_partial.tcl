set wref_n 0.420
