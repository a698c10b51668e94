.subckt bias vdd vss en ib_la ib_hold ib_comp ib_drv

* enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffp gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffq gq en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffn gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffd d1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* the kick is released only when both loops carry current: the two pull-downs are copies of xm1 and xv1 in series
xstp st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA pull-up, l=20 keeps it weak
xstn st gn sm vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xm1
xstv sm g vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xv1
xstd st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkickp gp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkickq gq st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* constant-gm loop, weak inversion
* about 2.6 uA, n*vt*ln(8)/r, rises with temperature
xm1 gn gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 2.6 uA
xm2 gp gn s vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ k=8
xr_1 s xr_1 vss sky130_fd_pr__res_high_po w=1.41 l=33.67 $ 32 kohm in four drawn segments, 33.67 um so that with four heads the total stays 32.0 kohm
xr_2 xr_1 xr_2 vss sky130_fd_pr__res_high_po w=1.41 l=33.67
xr_3 xr_2 xr_3 vss sky130_fd_pr__res_high_po w=1.41 l=33.67
xr_4 xr_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=33.67
xp1 gn gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for headroom at 1.62 V
xp2 gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* threshold loop
* about 7.5 uA, vgs(xv1)/r3, falls with temperature and offsets the constant-gm loop
xv1 d1 g vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion at 7.5 uA
xv2 gq d1 g vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower, low vgs for headroom
xr3_1 g xr3_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.4 $ 82 kohm in ten drawn segments, 34.4 um so that with ten heads the total stays 81.7 kohm
xr3_2 xr3_1 xr3_2 vss sky130_fd_pr__res_high_po w=1.41 l=34.4
xr3_3 xr3_2 xr3_3 vss sky130_fd_pr__res_high_po w=1.41 l=34.4
xr3_4 xr3_3 xr3_4 vss sky130_fd_pr__res_high_po w=1.41 l=34.4
xr3_5 xr3_4 xr3_5 vss sky130_fd_pr__res_high_po w=1.41 l=34.4
xr3_6 xr3_5 xr3_6 vss sky130_fd_pr__res_high_po w=1.41 l=34.4
xr3_7 xr3_6 xr3_7 vss sky130_fd_pr__res_high_po w=1.41 l=34.4
xr3_8 xr3_7 xr3_8 vss sky130_fd_pr__res_high_po w=1.41 l=34.4
xr3_9 xr3_8 xr3_9 vss sky130_fd_pr__res_high_po w=1.41 l=34.4
xr3_10 xr3_9 vss vss sky130_fd_pr__res_high_po w=1.41 l=34.4
xq1 d1 gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt, d1 sits near 1.5 V at ss_cold
xq2 gq gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcd d1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF loop compensation

* sum and outputs
xp3 nb gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq3 nb gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.1 V vdsat, pins sit as low as 0.2 V
xo1 ib_la nc vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* linear amplifier feed, constant-gm loop alone
* its weak-inversion input pair then keeps nearly the same gm from cold to hot
xp4 nc gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=13.92 as=13.92 pd=87.16 ps=87.16 $ 4 copies, about 10 uA at tt
xnc nc nc vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2 ib_hold nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 9 units of 2 um against 8, more gm2 at ss_hot for 2.54 mA in the output pmos at ff_hot
xo3 ib_comp nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo4 ib_drv nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
