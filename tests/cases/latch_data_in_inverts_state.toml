[sky130_fd_sc_hd__dlxtp_1]
inputs = ["D", "GATE"]
outputs = ["Q"]
power = { VPWR = "primary_power", VPB = "nwell" }
ground = { VGND = "primary_ground", VNB = "pwell" }
clock = "GATE"
functions = { Q = "IQ" }
arcs = [
  { related = "GATE", output = "Q", timing_type = "rising_edge", timing_sense = "non_unate" },
]

[sky130_fd_sc_hd__dlxtp_1.latch]
states = ["IQ", "IQ_N"]
enable = "GATE"
data_in = "!IQ"
