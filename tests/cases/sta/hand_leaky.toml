# Two segments given by their R and C, and a poly leak whose capacitance the tests set.
[net]
name = "hand_leaky"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 60 }

[[segment]]
from = "B"
to = "M"
r_ohm = 400
c_ff = 30

[[segment]]
from = "M"
to = "C"
r_ohm = 600
c_ff = 50

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[leak]]
node = "M"
kind = "poly"
device = "sky130_fd_pr__res_high_po"
w_um = 0.35
l_um = 20.0
