# Taps alternate between rows, so no cell is farther than 13 um from a tap
# against the kit's 15 um.
tapcell \
  -distance 13 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
