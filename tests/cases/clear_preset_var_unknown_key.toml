[sky130_fd_sc_hd__dfbbp_1]
inputs = ["CLK", "D", "RESET_B", "SET_B"]
outputs = ["Q", "Q_N"]
power = { VPWR = "primary_power", VPB = "nwell" }
ground = { VGND = "primary_ground", VNB = "pwell" }
clock = "CLK"
functions = { Q = "IQ", Q_N = "IQ_N" }
arcs = [
  { related = "CLK", output = "Q", timing_type = "rising_edge", timing_sense = "non_unate" },
]

[sky130_fd_sc_hd__dfbbp_1.ff]
states = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
preset = "!SET_B"
clear_preset_var = "H"
clear_preset_var2 = "L"
