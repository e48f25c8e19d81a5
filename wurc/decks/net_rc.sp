* wurc net: the driver's output stage, as the prediction looked it up, into the net's ladder
* the driver input's 50% crossing is at 1 ns; the stage's gate ramps from gate_start to gate_end, starting t0
* later and lasting tr, and the ramp couples i_miller into b while it lasts
.param ramp_at = {1n + t0}
vgate drv_gate 0 pwl(0 {gate_start} {ramp_at} {gate_start} {ramp_at + tr} {gate_end})
bdrv 0 b i = @STAGE@
+ + {i_miller} * (u(time - {ramp_at}) - u(time - {ramp_at} - {tr}))
cout b 0 {c_out}
@ELEMENTS@
