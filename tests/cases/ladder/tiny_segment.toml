# A 1 um met1 segment, for the section count on a segment far shorter than the driver's range.
[net]
name = "tiny_segment"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "C"
layer = "met1"
length_um = 1

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
