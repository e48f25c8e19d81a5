* wurc leak: an inactive driver, its output resting at v_start and then ramped to v_end, as an edge of the net
* moves it; the operating point at v_start is the state the cell holds before the edge
vbias n 0 pwl(0 {v_start} {t_start} {v_start} {t_start+t_edge} {v_end})
vpwr vpwr 0 {vdd}
@INSTANCE@
