* wurc driver stage test: a made-up cell whose Q carries only a resistor and a capacitor
.subckt made_up_drv A VGND VNB VPB VPWR Q
X0 VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 mid Q 100
C0 Q VGND 0.1f
.ends
