* wurc net: transistor driver into the net's ladder, Q rising at the second clock edge and falling at the third
* clock edges start at 1 ns, 11 ns and 21 ns; D is high from 5 ns to 15 ns
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vd d 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
vclk clk 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 6n {vdd} {6n + ramp} 0
+ 11n 0 {11n + ramp} {vdd} 16n {vdd} {16n + ramp} 0
+ 21n 0 {21n + ramp} {vdd} 26n {vdd} {26n + ramp} 0)
xdrv clk d vgnd vgnd vpwr vpwr b @DRIVER@
@ELEMENTS@
