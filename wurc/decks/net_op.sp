* wurc net: operating point with the transistor driver holding B high
* CLK and D sit at vdd, so the slave latch passes the stored one; the nodeset picks that state
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vd d 0 {vdd}
vclk clk 0 {vdd}
@NETS@
