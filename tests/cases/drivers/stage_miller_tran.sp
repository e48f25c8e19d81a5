* wurc driver stage test: the output transistors with Q held at q_hold and their common gate ramped up and back
* down over ramp each way, for the charge that the gate couples into Q beyond the DC current
vpwr vpwr 0 {vdd}
vgate gate 0 pwl(0 0 {settle} 0 {settle + ramp} {vdd} {2 * settle + ramp} {vdd} {2 * settle + 2 * ramp} 0)
vq q 0 {q_hold}
@DEVICES@
