# ne_tapvpwrvgnd_1 ends every row, since a row cell's diffusion stands 0.185 um from its edge and
# needs the next cell's well (diff/tap.17). Between the ends the taps stand in a checkerboard.
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
