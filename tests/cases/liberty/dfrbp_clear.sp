* dfrbp_1 cleared from Q = 1: D high is clocked in at 0.5 ns, CLK then stays at clk_after and D moves to d_after
* at 1.5 ns, and RESET_B falls on a straight ramp from 3 ns with Q loaded alone
vpwr vpwr 0 1.8
vclk clk 0 pwl(0 0 0.5e-9 0 0.55e-9 1.8 1.5e-9 1.8 1.55e-9 {1.8 * clk_after})
vd d 0 pwl(0 1.8 1.5e-9 1.8 1.55e-9 {1.8 * d_after})
vreset_b reset_b 0 pwl(0 1.8 3e-9 1.8 {3e-9 + slew / 0.6} 0)
xcell clk d reset_b 0 0 vpwr vpwr q q_n sky130_fd_sc_hd__dfrbp_1
cload q 0 {load}
