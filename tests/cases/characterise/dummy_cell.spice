* wurc pin test: a cell of linear capacitors, ports in the kit's order
.subckt wurc_dummy A B VGND VNB VPB VPWR Y
ca A VGND 2.2f
cb B VPWR 3.7f
ry Y VGND 1k
.ends wurc_dummy
