# Two runs of dfxtp_2 for a quick fit; the hold-out section is garbled on purpose.

[fit.sky130_fd_sc_hd__dfxtp_2]
slew_ps = [50]
c_ff = [10, 100]
g_us = [0]

[holdout.sky130_fd_sc_hd__dfxtp_2]
points = [ { slew_ps = 18.7, c_ff = = 2.12 },
this line is not TOML
