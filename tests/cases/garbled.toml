# a sized slice with a syntax error
kit = "ihp-sg13g2"
cell = "flash_slice"
pitch_um = 15.5
[devices.in_a1
type = "sg13_lv_nmos"
