* three fingers of one device, one drawn the other way round, a dummy, a dummy resistor and a capacitor
.subckt pair vdd vss a b out
X0 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X1 vss a out vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.15
X2 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X3 out b vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.3
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X5 vss vss vss sky130_fd_pr__res_high_po_0p35 l=18.5
X6 a b sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
C0 out vss 1.5e-14
.ends
