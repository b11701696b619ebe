* Hand-written stand-in for a Magic ext2spice netlist with parasitic R and C
* (port order as Magic writes it for our cells; device sizes as the kit's inv_1).
.subckt pollen_sc__inv_1 A Y VGND VPWR VNB
+ VPB
X0 Y.n1 A.n1 VGND.n1 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.n2 A.n2 VPWR.n1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.n1 41.3
R1 A.n1 A.n2 35.7
R2 Y Y.n1 12.4
R3 Y Y.n2 15.9
R4 VGND VGND.n1 3.1
R5 VPWR VPWR.n1 3.3
C0 A VGND 0.163f
C1 Y VGND 0.212f
C2 A.n2 VPWR 0.081f
C3 Y.n2 VPWR 0.144f
C4 A.n1 Y.n1 0.052f
C5 VPWR VGND 0.402f
.ends
.end
