# Refused: zero poly length.

[net]
name = "zero_poly_length"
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
kind = "poly"
device = "sky130_fd_pr__res_high_po"
w_um = 0.35
l_um = 0
