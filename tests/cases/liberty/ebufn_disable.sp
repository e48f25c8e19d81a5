* ebufn_2 let go from 0: A low, TE_B rising on a straight ramp from 0.5 ns, Z loaded and tied to VPWR through 100 kOhm
vpwr vpwr 0 1.8
va a 0 0
vte_b te_b 0 pwl(0 0 0.5e-9 0 {0.5e-9 + slew / 0.6} 1.8)
xcell a te_b 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_2
cload z 0 {load}
rpull z vpwr 100k
