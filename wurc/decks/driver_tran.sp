* wurc driver: one output of a driver cell, rising at the input's first measured edge and falling at its second
* the run starts from the operating point with the output low; the nodeset on the output stage's gate picks that
* state of a flop or latch
.param ramp = {slew / 0.6}
vpwr vpwr 0 {vdd}
@SOURCES@
@INSTANCE@
.nodeset v(q)=0 v(@GATE@)={vdd}
cnear q 0 {c_near}
rpi q far {r_pi}
cfar far 0 {c_far}
rleak q 0 {r_leak}
