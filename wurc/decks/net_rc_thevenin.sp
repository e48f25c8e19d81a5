* wurc net: the paper's driver (a ramp behind rd, c_out at b), as the prediction looked it up, into the net's ladder
* the driver input's 50% crossing is at 1 ns; the source ramps from v0 to v1, starting t0 later and lasting tr
vsrc src 0 pwl(0 {v0} {1n + t0} {v0} {1n + t0 + tr} {v1})
rdrv src b {rd}
cout b 0 {c_out}
@ELEMENTS@
