# Two runs of dfxtp_2 for a quick fit, and one hold-out point whose leak the level check reads.

[driver.sky130_fd_sc_hd__dfxtp_2]
input = "CLK"
data = "D"
outputs = ["Q"]

[fit.sky130_fd_sc_hd__dfxtp_2.tt_025C_1v80]
slew_ps = [50]
c_ff = [10, 100]
g_us = [0]

[holdout.sky130_fd_sc_hd__dfxtp_2.tt_025C_1v80]
points = [ { slew_ps = 50, c_ff = 20, g_us = 40 } ]
