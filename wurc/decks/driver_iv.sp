* wurc driver: the output current of a flop holding Q, with Q forced slowly past both rails and back
* one clock edge at 1 ns stores D; Q then sweeps from v_low to v_high over sweep and back over sweep, so that
* the mean of the two passes leaves out the current into the output's own capacitance and half their difference is it
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 1u 2u)
vd d 0 {d_level}
vq q 0 pwl(0 {q_hold} {settle} {q_hold} {settle + 1n} {v_low} {settle + 1n + sweep} {v_high}
+ {settle + 1n + 2 * sweep} {v_low})
x1 clk d vgnd vnb vpb vpwr q @CELL@
