* wurc driver stage test: a made-up buffer with a pass device from Q to an internal node
.subckt made_up_drv A VGND VNB VPB VPWR Q
X0 VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Q mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 VGND mid Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 Q A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
