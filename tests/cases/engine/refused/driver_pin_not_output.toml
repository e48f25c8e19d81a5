[net]
name = "driver_pin_not_output"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", pin = "D", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "C"
layer = "met1"
length_um = 100

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
