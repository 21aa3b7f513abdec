[sky130_fd_sc_hd__edfxtp_1]
inputs = ["CLK", "D", "DE"]
power = { VPWR = "primary_power", VPB = "nwell" }
ground = { VGND = "primary_ground", VNB = "pwell" }
clock = "CLK"
functions = { Q = "IQ" }
arcs = [
  { related = "CLK", output = "Q", timing_type = "rising_edge", timing_sense = "non_unate" },
]

[sky130_fd_sc_hd__edfxtp_1.ff]
states = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "(D&DE) | (IQ&!DE)"
