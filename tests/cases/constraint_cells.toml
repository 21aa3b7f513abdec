# the four flip-flops of cells.toml with the constraints that the kit ships for them, to derive every
# constrained pin's starting state from the functions; written for the tests, not read by the flow
[sdfxtp_1]
inputs = ["CLK", "D", "SCD", "SCE"]
outputs = ["Q"]
power = { VPWR = "primary_power", VPB = "nwell" }
ground = { VGND = "primary_ground", VNB = "pwell" }
clock = "CLK"
functions = { Q = "IQ" }
arcs = [
  { related = "CLK", output = "Q", timing_type = "rising_edge", timing_sense = "non_unate" },
]
constraints = [
  { pin = "D", related = "CLK", timing_type = "setup_rising" },
  { pin = "D", related = "CLK", timing_type = "hold_rising" },
  { pin = "SCD", related = "CLK", timing_type = "setup_rising" },
  { pin = "SCD", related = "CLK", timing_type = "hold_rising" },
  { pin = "SCE", related = "CLK", timing_type = "setup_rising" },
  { pin = "SCE", related = "CLK", timing_type = "hold_rising" },
  { pin = "CLK", related = "CLK", timing_type = "min_pulse_width" },
]

[sdfxtp_1.ff]
states = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "(D&!SCE) | (SCD&SCE)"

[edfxtp_1]
inputs = ["CLK", "D", "DE"]
outputs = ["Q"]
power = { VPWR = "primary_power", VPB = "nwell" }
ground = { VGND = "primary_ground", VNB = "pwell" }
clock = "CLK"
functions = { Q = "IQ" }
arcs = [
  { related = "CLK", output = "Q", timing_type = "rising_edge", timing_sense = "non_unate" },
]
constraints = [
  { pin = "D", related = "CLK", timing_type = "setup_rising" },
  { pin = "D", related = "CLK", timing_type = "hold_rising" },
  { pin = "DE", related = "CLK", timing_type = "setup_rising" },
  { pin = "DE", related = "CLK", timing_type = "hold_rising" },
  { pin = "CLK", related = "CLK", timing_type = "min_pulse_width" },
]

[edfxtp_1.ff]
states = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "(D&DE) | (IQ&!DE)"

[dfbbp_1]
inputs = ["CLK", "D", "RESET_B", "SET_B"]
outputs = ["Q", "Q_N"]
power = { VPWR = "primary_power", VPB = "nwell" }
ground = { VGND = "primary_ground", VNB = "pwell" }
clock = "CLK"
functions = { Q = "IQ", Q_N = "IQ_N" }
arcs = [
  { related = "CLK", output = "Q", timing_type = "rising_edge", timing_sense = "non_unate" },
  { related = "SET_B", output = "Q", timing_type = "preset", timing_sense = "negative_unate" },
  { related = "SET_B", output = "Q_N", timing_type = "clear", timing_sense = "positive_unate" },
  { related = "RESET_B", output = "Q", timing_type = "clear", timing_sense = "positive_unate" },
  { related = "RESET_B", output = "Q_N", timing_type = "preset", timing_sense = "negative_unate" },
]
constraints = [
  { pin = "D", related = "CLK", timing_type = "setup_rising" },
  { pin = "D", related = "CLK", timing_type = "hold_rising" },
  { pin = "SET_B", related = "CLK", timing_type = "recovery_rising" },
  { pin = "SET_B", related = "CLK", timing_type = "removal_rising" },
  { pin = "RESET_B", related = "CLK", timing_type = "recovery_rising" },
  { pin = "RESET_B", related = "CLK", timing_type = "removal_rising" },
  { pin = "CLK", related = "CLK", timing_type = "min_pulse_width" },
  { pin = "SET_B", related = "SET_B", timing_type = "min_pulse_width" },
  { pin = "RESET_B", related = "RESET_B", timing_type = "min_pulse_width" },
]

[dfbbp_1.ff]
states = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
preset = "!SET_B"
clear_preset_var1 = "H"
clear_preset_var2 = "L"
