# Reference widths for the schematic tests
set wref_n 0.420
set wref_p 1.420
