* wurc leak: an inactive driver, its output biased at the net's DC level, 1 V AC on the bias source
vbias n 0 dc {level} ac 1
vpwr vpwr 0 {vdd}
@INSTANCE@
