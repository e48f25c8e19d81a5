[net]
name = "no_enable_tie"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "E"
layer = "met1"
length_um = 72

[[segment]]
from = "E"
to = "D"
layer = "met1"
length_um = 72

[[segment]]
from = "E"
to = "C"
layer = "met1"
length_um = 500

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[leak]]
node = "D"
kind = "inactive_driver"
cell = "sky130_fd_sc_hd__ebufn_2"
ties = { A = "low" }
