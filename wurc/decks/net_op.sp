* wurc net: the transistor driver of each net holding B high, several nets a deck
* the drivers' inputs share the source vin, which the analysis sweeps up from low; each net's data sits where
* DriverCell.holding puts it, and the nodeset on B and on the output stage's gate picks B high at the start
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin in 0 0
@NETS@
