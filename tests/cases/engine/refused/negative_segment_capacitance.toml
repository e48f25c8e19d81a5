# Refused: negative segment capacitance.

[net]
name = "negative_segment_capacitance"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "C"
r_ohm = 10
c_ff = -0.001

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
