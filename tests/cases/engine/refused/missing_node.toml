# Refused: missing node.

[net]
name = "missing_node"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "C"
layer = "met1"
length_um = 100

[[load]]
node = "Z"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
