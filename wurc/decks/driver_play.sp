* wurc driver playback: the driver's output stage into G, c_near and r_pi in series with c_far
* the driver input's 50% crossing is at t_in; the stage's gate ramps from gate_start to gate_end, starting t0
* later and lasting tr, and the ramp couples i_miller into b while it lasts
.param ramp_at = {t_in + t0}
vgate drv_gate 0 pwl(0 {gate_start} {ramp_at} {gate_start} {ramp_at + tr} {gate_end})
bdrv 0 b i = @STAGE@
+ + {i_miller} * (u(time - {ramp_at}) - u(time - {ramp_at} - {tr}))
cout b 0 {c_out}
cnear b 0 {c_near}
rleak b 0 {r_leak}
rpi b f {r_pi}
cfar f 0 {c_far}
rfar f 0 {r_far}
* a tighter tolerance than the default, so that the crossings agree with the engine's to well under 0.1%
.options reltol=1e-5
