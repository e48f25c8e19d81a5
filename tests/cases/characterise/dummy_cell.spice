* wurc pin test: a cell of capacitors, ports in the kit's order
* B sees 3.7 fF while A is high and 1.2 fF while A is low
.subckt wurc_dummy A B VGND VNB VPB VPWR Y
ca A VGND 2.2f
cb B VPWR c='v(A) > 0.9 ? 3.7f : 1.2f'
ry Y VGND 1k
.ends wurc_dummy
