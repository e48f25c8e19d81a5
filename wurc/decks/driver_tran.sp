* wurc driver: flop CLK rising to Q, Q rising at the second clock edge and falling at the third
* clock edges are centred at first, first + period and first + 2 period, and D is high between the first two
.param ramp = {slew / 0.6}
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vclk clk 0 pulse(0 {vdd} {first - ramp / 2} {ramp} {ramp} {period / 2 - ramp} {period})
vd d 0 pwl(0 0 {first + period / 4} 0 {first + period / 4 + 50p} {vdd}
+ {first + 1.25 * period} {vdd} {first + 1.25 * period + 50p} 0)
x1 clk d vgnd vnb vpb vpwr q @CELL@
cnear q 0 {c_near}
rpi q far {r_pi}
cfar far 0 {c_far}
rleak q 0 {r_leak}
