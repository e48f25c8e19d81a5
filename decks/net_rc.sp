* wurc net: fitted ramp and resistor into the net's ladder, leak and loads as linear elements
* the driver input's 50% crossing is at 1 ns; the ramp starts t0 later and lasts tr
vsrc src 0 pwl(0 {v0} {1n + t0} {v0} {1n + t0 + tr} {v1})
rdrv src b {rd}
@ELEMENTS@
