# Refused: unknown load cell.

[net]
name = "unknown_load_cell"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "C"
layer = "met1"
length_um = 100

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__nocell_1"
pin = "D"
