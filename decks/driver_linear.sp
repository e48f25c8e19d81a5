* wurc driver playback: ramp source behind rd, the driver's own c_out at b, then G, c_near and r_pi in series with c_far
* the driver input's 50% crossing is at t_in; the ramp starts t0 later and lasts tr
vsrc src 0 pwl(0 {v0} {t_in + t0} {v0} {t_in + t0 + tr} {v1})
rdrv src b {rd}
cout b 0 {c_out}
cnear b 0 {c_near}
rleak b 0 {r_leak}
rpi b f {r_pi}
cfar f 0 {c_far}
rfar f 0 {r_far}
