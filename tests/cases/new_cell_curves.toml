# Transfer curves of the new cells at tt_0p70v_25c, as plan_curves lays them out.
# Levels are logic values; "held" nets are driven by sources at the gates of the stage.

# SE drives the mux stage directly and through SEn (net 6), so with D=1, SI=0 the curve rises
[[curve]]
name = "sdflx1_se_mux_d1_si0"
cell = "SDFLx1_ASAP7_75t_R"
pin = "SE"
stage = 5
output = "11"
pins = { CLK = 1, D = 1, SI = 0 }
held = { "10" = 1, "4" = 0, "9" = 1 }
descending = false

[[curve]]
name = "sdflx1_se_mux_d0_si1"
cell = "SDFLx1_ASAP7_75t_R"
pin = "SE"
stage = 5
output = "11"
pins = { CLK = 1, D = 0, SI = 1 }
held = { "10" = 1, "4" = 0, "9" = 1 }
descending = false

[[curve]]
name = "sdflx1_se_inverter"
cell = "SDFLx1_ASAP7_75t_R"
pin = "SE"
stage = 3
output = "6"
pins = { CLK = 0, D = 0, SI = 0 }
held = {}
descending = false

# SS = NAND(SH, RESETN) with SH (net 11) held high, swept down from the supply
[[curve]]
name = "dffasrhqnx1_resetn_nand"
cell = "DFFASRHQNx1_ASAP7_75t_R"
pin = "RESETN"
stage = 2
output = "12"
pins = { CLK = 0, D = 0, SETN = 1 }
held = { "11" = 1 }
descending = true

[[curve]]
name = "dffasrhqnx1_setn_slave"
cell = "DFFASRHQNx1_ASAP7_75t_R"
pin = "SETN"
stage = 5
output = "11"
pins = { CLK = 0, D = 0, RESETN = 1 }
held = { "12" = 1, "4" = 1, "6" = 0, "9" = 1 }
descending = true
