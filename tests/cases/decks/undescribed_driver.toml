# A short wired net of sky130_fd_sc_hd__inv_2, a driver with no [driver] table in wurc/drivers.toml.

[net]
name = "undescribed_driver"
driver = { cell = "sky130_fd_sc_hd__inv_2", input_slew_ps = 60 }

[[segment]]
from = "B"
to = "C"
layer = "met1"
length_um = 100

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
