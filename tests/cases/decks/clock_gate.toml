# A short wired net of sky130_fd_sc_hd__dlclkp_4, for the driver's lines in the net decks.

[net]
name = "clock_gate"
driver = { cell = "sky130_fd_sc_hd__dlclkp_4", input_slew_ps = 60 }

[[segment]]
from = "B"
to = "C"
layer = "met1"
length_um = 100

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
