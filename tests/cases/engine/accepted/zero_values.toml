# Accepted: zero length, resistance, capacitance and slew, the smallest widths that are not zero.

[net]
name = "zero_values"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 0 }

[[segment]]
from = "B"
to = "E"
layer = "met1"
length_um = 0

[[segment]]
from = "E"
to = "F"
r_ohm = 0
c_ff = 3

[[segment]]
from = "F"
to = "G"
r_ohm = 250
c_ff = 0

[[segment]]
from = "G"
to = "C"
layer = "li1"
length_um = 10
width_um = 0.001

[[capacitor]]
node = "C"
c_ff = 0

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[leak]]
node = "G"
kind = "poly"
device = "sky130_fd_pr__res_high_po"
w_um = 0.35
l_um = 0.001
