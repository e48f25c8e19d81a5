# Refused: loop.

[net]
name = "loop"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "E"
layer = "met1"
length_um = 100

[[segment]]
from = "E"
to = "C"
layer = "met1"
length_um = 100

[[segment]]
from = "C"
to = "B"
layer = "met1"
length_um = 100

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
