* wurc leak test: a linear resistor and capacitor in place of the kit device
vbias n 0 dc {level} ac 1
rleak n 0 {r_leak}
cleak n 0 {c_leak}
