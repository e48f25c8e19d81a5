* wurc driver stage test: a made-up buffer whose output devices have gates of their own
.subckt made_up_drv A VGND VNB VPB VPWR Q
X0 VPWR A up VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 down A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Q up VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 VGND down Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
