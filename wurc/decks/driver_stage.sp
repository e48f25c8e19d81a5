* wurc driver: the output transistors of a cell with their common gate and their output forced, for a DC table
vpwr vpwr 0 {vdd}
vgate gate 0 {gate}
vq q 0 0
@DEVICES@
