* wurc driver: the output transistors of a cell at one gate bias with Q held at q_hold, for the small-signal
* current into Q that a unit swing of their common gate drives
vpwr vpwr 0 {vdd}
vgate gate 0 dc {gate} ac 1
vq q 0 {q_hold}
@DEVICES@
