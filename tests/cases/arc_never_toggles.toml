[sky130_fd_sc_hd__dfrtp_2]
inputs = ["CLK", "D", "RESET_B"]
outputs = ["Q"]
power = { VPWR = "primary_power", VPB = "nwell" }
ground = { VGND = "primary_ground", VNB = "pwell" }
clock = "CLK"
functions = { Q = "IQ" }
arcs = [
  { related = "D", output = "Q", timing_type = "combinational", timing_sense = "positive_unate" },
]

[sky130_fd_sc_hd__dfrtp_2.ff]
states = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
