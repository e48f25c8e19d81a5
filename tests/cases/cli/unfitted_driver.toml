# A net whose driver has no fitted driver model: wired_poly_l0 driven by dfxtp_1.

[net]
name = "wired_poly_l0_dfxtp_1"
driver = { cell = "sky130_fd_sc_hd__dfxtp_1", input_slew_ps = 50 }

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
length_um = 0

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[leak]]
node = "D"
kind = "poly"
device = "sky130_fd_pr__res_high_po"
w_um = 0.35
l_um = 23.0
