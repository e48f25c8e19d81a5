* wurc driver: the output current of a cell holding its output, with the output forced slowly past both rails and back
* one input edge at 1 ns stores the level; the output then sweeps from v_low to v_high over sweep and back over
* sweep, so that the mean of the two passes leaves out the current into the output's own capacitance and half their
* difference is it
vpwr vpwr 0 {vdd}
@SOURCES@
vq q 0 pwl(0 {q_hold} {settle} {q_hold} {settle + 1n} {v_low} {settle + 1n + sweep} {v_high}
+ {settle + 1n + 2 * sweep} {v_low})
@INSTANCE@
