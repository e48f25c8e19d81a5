# Refused: segment not array.

[net]
name = "segment_not_array"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[segment]
from = "B"
to = "C"
r_ohm = 1
c_ff = 1
