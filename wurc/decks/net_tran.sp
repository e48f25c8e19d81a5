* wurc net: transistor drivers into their nets' ladders, several nets a deck
* each net's nodes, sources and parameters carry its own prefix; each run starts from the operating point that
* the nodeset on B and on the output stage's gate picks, and its input and data move as DriverCell.stimulus has it
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
@NETS@
