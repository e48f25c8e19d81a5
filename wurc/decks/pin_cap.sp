* wurc pin capacitance: one input ramped 0 to vdd and back, the other inputs held, outputs open
* each input follows vdd * (state + drive * edge), with drive 1 on the pin measured and 0 elsewhere
vsupply vsupply 0 {vdd}
@SOURCES@
xcell @PORTS@ @CELL@
