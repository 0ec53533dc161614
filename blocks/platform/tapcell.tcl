# Taps come 25.76 um apart in a row, and the next row's sit halfway between.
# signoff's routed check holds every cell to 15 um from a tap.
tapcell \
  -distance 13 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
