# Refused: negative resistance.

[net]
name = "negative_resistance"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "C"
r_ohm = -0.001
c_ff = 1

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
