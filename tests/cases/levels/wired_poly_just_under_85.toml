# A wired net whose leak holds the load just under 85% of VDD at tt_025C_1v80, for the refusal case.

[net]
name = "wired_poly_just_under_85"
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
l_um = 13.4
