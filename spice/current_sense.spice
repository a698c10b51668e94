.subckt current_sense vdd vss gp gn out cal sense sref

* replicas at 1/15 of the output devices
xmp dp gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=30 nf=6 ad=4.35 as=4.35 pd=37.16 ps=37.16 $ 6 of the 90 output fingers
xmn dn gn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 of the 30 output fingers

* sense switches, closed while cal is low
xsp1 dp calb sense vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=7.25 as=7.25 pd=57.8 ps=57.8 $ 15 ohm at 1.1 mA peak replica current
xsp2 dp cal sense vdd sky130_fd_pr__pfet_01v8 l=0.15 w=80 nf=16 ad=13.92 as=13.92 pd=111.7 ps=111.7 $ keeps the gate on at out = 1.4 V, vdd = 1.62 V
xsn1 dn calb sense vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=7.25 as=7.25 pd=57.8 ps=57.8
xsn2 dn cal sense vdd sky130_fd_pr__pfet_01v8 l=0.15 w=80 nf=16 ad=13.92 as=13.92 pd=111.7 ps=111.7

* dump switches, closed while cal is high
* the replicas then keep their drains at out, so nothing is kicked onto sense when cal falls
xdp1 dp cal out vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ half the sense switch, the search only needs its level
xdp2 dp calb out vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8 ad=7.25 as=7.25 pd=57.8 ps=57.8
xdn1 dn cal out vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
xdn2 dn calb out vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8 ad=7.25 as=7.25 pd=57.8 ps=57.8

* cal inverter
xip calb cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the switches' 160 um of nmos and pmos gate through calb
xin calb cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing resistor
xrs sense out vss sky130_fd_pr__res_high_po w=5.73 l=1.74 $ 175 ohm, not 150, makes up for the replicas losing about 13 % through their own gds
xrr sref out vss sky130_fd_pr__res_high_po w=5.73 l=1.74 $ matched to the summing resistor so the comparator inputs see equal source resistance
.ends
