# Refused: missing net table.


[[segment]]
from = "B"
to = "C"
layer = "met1"
length_um = 100

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
