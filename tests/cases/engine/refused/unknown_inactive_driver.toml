# Refused: unknown inactive driver.

[net]
name = "unknown_inactive_driver"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "C"
layer = "met1"
length_um = 100

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[leak]]
node = "C"
kind = "inactive_driver"
cell = "sky130_fd_sc_hd__nocell_1"
