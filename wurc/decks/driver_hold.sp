* wurc driver: a driver cell holding its output high into a grounded leak
* an operating point alone leaves a flop's master latch or a clock gate's latch free to settle either way, so an
* input edge at 1 ns stores the level and the output is read once it has settled
vpwr vpwr 0 {vdd}
@SOURCES@
@INSTANCE@
rleak q 0 {r_leak}
