* two-finger pair, one flipped finger, a dummy and a resistor
.subckt pair d1 d2 g1 g2 s vss
X0 d1 g1 s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X1 s g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X2 d2 g2 s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4
+ l=0.5
X3 d2 g2 s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.5
X5 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=100
C0 d1 d2 1.5e-15
.ends
