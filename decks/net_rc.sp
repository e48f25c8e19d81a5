* wurc net: the current-source driver model, as the prediction looked it up, into the net's ladder
* the driver input's 50% crossing is at 1 ns; the input ramp starts t0 later and lasts tr. The output stage
* conducts from the share theta of the ramp on, and the ramp couples i_miller into b while it lasts.
* rising is 1 for a rising edge and 0 for a falling one.
.param ramp_at = {1n + t0}
bdrv 0 b i = ({rising} + (1 - 2 * {rising}) * min(max((min(max((time - {ramp_at}) / {tr}, 0), 1) - {theta})
+ / (1 - {theta}), 0), 1)) * pwl(v(b), @I_LOW@)
+ + (1 - {rising} - (1 - 2 * {rising}) * min(max((min(max((time - {ramp_at}) / {tr}, 0), 1) - {theta})
+ / (1 - {theta}), 0), 1)) * pwl(v(b), @I_HIGH@)
+ + {i_miller} * (u(time - {ramp_at}) - u(time - {ramp_at} - {tr}))
cout b 0 {c_out}
@ELEMENTS@
