* wurc net: transistor driver into the net's ladder, Q rising at the second clock edge and falling at the third
* clock edges start at 1 ns, 1 ns + period and 1 ns + 2 period; D is high from a quarter period after the first
* edge to a quarter period after the second, clear of the clock's own edges
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vd d 0 pwl(0 0 {1n + period / 4} 0 {1n + period / 4 + 50p} {vdd}
+ {1n + 1.25 * period} {vdd} {1n + 1.25 * period + 50p} 0)
vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} {period / 2 - ramp} {period})
xdrv clk d vgnd vgnd vpwr vpwr b @DRIVER@
@ELEMENTS@
