# Accepted: segments written towards B, a branch point, loads and leaks of both kinds at one node.

[net]
name = "fanout_reversed"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "T"
to = "B"
layer = "met2"
length_um = 300

[[segment]]
from = "L1"
to = "T"
layer = "met1"
length_um = 150
width_um = 0.28

[[segment]]
from = "T"
to = "L2"
r_ohm = 1000
c_ff = 20

[[segment]]
from = "L3"
to = "L2"
layer = "li1"
length_um = 40

[[capacitor]]
node = "T"
c_ff = 5

[[load]]
node = "L1"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[load]]
node = "L3"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[load]]
node = "L3"
cell = "sky130_fd_sc_hd__dlclkp_4"
pin = "CLK"

[[load]]
node = "B"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "CLK"

[[leak]]
node = "L2"
kind = "poly"
device = "sky130_fd_pr__res_high_po"
w_um = 0.35
l_um = 16.0

[[leak]]
node = "L2"
kind = "inactive_driver"
cell = "sky130_fd_sc_hd__ebufn_2"
ties = { TE_B = "high", A = "low" }
