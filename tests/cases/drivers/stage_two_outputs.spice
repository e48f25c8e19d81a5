* wurc driver stage test: a made-up buffer whose output pair shares one gate, with a coupling from Q to that gate
* another cell with its own output stage comes first, and must not be read
.subckt made_up_drv_x2 A VGND VNB VPB VPWR Q
X0 Q other VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X1 Q other VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
.ends

.subckt made_up_drv A VGND VNB VPB VPWR Q
X0 VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Q mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 w=1 l=0.15
X3 VGND mid Q VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 w=0.65 l=0.15
C0 Q VGND 0.1f
C1 mid Q 0.12f
C2 mid A 0.3f
.ends
