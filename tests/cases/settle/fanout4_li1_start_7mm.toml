# A net of the shape that stopped the transistor reference with "not settled before 41 ns" when it ran a fixed
# 20 ns period: 7 mm of met1 in four branches behind a 230 um li1 start, four flop loads and a 900 ps input slew.

[net]
name = "fanout4_li1_start_7mm"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 900 }

[[segment]]
from = "B"
to = "T"
layer = "li1"
length_um = 230

[[segment]]
from = "T"
to = "C1"
layer = "met1"
length_um = 1200

[[segment]]
from = "T"
to = "C2"
layer = "met1"
length_um = 1600

[[segment]]
from = "T"
to = "C3"
layer = "met1"
length_um = 2000

[[segment]]
from = "T"
to = "C4"
layer = "met1"
length_um = 2200

[[load]]
node = "C1"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[load]]
node = "C2"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[load]]
node = "C3"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "CLK"

[[load]]
node = "C4"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
