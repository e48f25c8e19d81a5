# The example net of the plan: a met1 trunk with a li1 stub to a poly leak.

[net]
name = "stub_li1_met1_l2000_poly30k"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "E"
layer = "met1"
length_um = 72

[[segment]]
from = "E"
to = "D"
layer = "li1"
length_um = 130

[[segment]]
from = "E"
to = "C"
layer = "met1"
length_um = 2000

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[leak]]
node = "D"
kind = "poly"
device = "sky130_fd_pr__res_high_po"
w_um = 0.35
l_um = 32.0
