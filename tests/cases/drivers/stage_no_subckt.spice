* wurc driver stage test: only a cell whose name starts with made_up_drv
.subckt made_up_drv_x2 A VGND VNB VPB VPWR Q
X0 Q mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X1 Q mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
.ends
