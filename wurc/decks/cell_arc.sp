* wurc Liberty arc: one extracted cell with its related input ramped, the other inputs driven or held, one output loaded
* every input source is a pwl of its own; the measured edge of the related input starts at {t_edge} and lasts {ramp}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
@SOURCES@
xcell @PORTS@ @CELL@
cload @OUTPUT@ 0 {load}
