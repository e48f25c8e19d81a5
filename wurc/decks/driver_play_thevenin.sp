* wurc driver playback: the paper's ramp source behind rd, with c_out at b, into G, c_near and r_pi in series with c_far
* the driver input's 50% crossing is at t_in; the source ramps from v0 to v1, starting t0 later and lasting tr
vsrc src 0 pwl(0 {v0} {t_in + t0} {v0} {t_in + t0 + tr} {v1})
rdrv src b {rd}
cout b 0 {c_out}
cnear b 0 {c_near}
rleak b 0 {r_leak}
rpi b f {r_pi}
cfar f 0 {c_far}
rfar f 0 {r_far}
* a tighter tolerance than the default, so that the crossings agree with the closed form to well under 0.1%
.options reltol=1e-5
