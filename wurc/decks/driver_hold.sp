* wurc driver: operating point of a driver cell holding its output high into a grounded leak
vpwr vpwr 0 {vdd}
@SOURCES@
@INSTANCE@
.nodeset v(q)={vdd} v(@GATE@)=0
rleak q 0 {r_leak}
