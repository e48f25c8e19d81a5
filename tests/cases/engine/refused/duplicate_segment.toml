# Refused: duplicate segment.

[net]
name = "duplicate_segment"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "C"
layer = "met1"
length_um = 100

[[segment]]
from = "C"
to = "B"
r_ohm = 10
c_ff = 1

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
