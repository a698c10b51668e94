.subckt linear_amplifier vdd vss env out outs ib_la gp gn

* bias mirrors
xmpb ib_la ib_la vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4/0.5, lvt keeps the pin about 0.6 V below vdd
xmpn nbias ib_la vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2/0.5 for all nmos sinks
xmpvcn vcn ib_la vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 l=1.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ puts the folding nodes near 0.19 V
xmnvcp vcp nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ leaves about 0.2 V across the top mirror

* tail and input pair
xmpt tail ib_la vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=160 nf=40 ad=24.36 as=24.36 pd=180.18 ps=180.18 $ 40 units, about 450 uA
xmi1 fold2 env tail tail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=320 nf=32 ad=49.3 as=49.3 pd=349.86 ps=349.86 $ 3.4 mS at 225 uA
xmi2 fold1 fb tail tail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=320 nf=32 ad=49.3 as=49.3 pd=349.86 ps=349.86

* folding sinks and cascodes
xmn1 fold1 nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=60 nf=30 ad=9.28 as=9.28 pd=73.28 ps=73.28 $ 30 units, 75 uA left for each branch
xmn2 fold2 nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=60 nf=30 ad=9.28 as=9.28 pd=73.28 ps=73.28
xmnc1 m1 vcn fold1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74
xmnc2 gn vcn fold2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74

* top mirror
xmp3 top1 m1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=16 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmp4 top2 m1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=16 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmpc3 m1 vcp top1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=12 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74
xmpc4 gp vcp top2 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=12 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74

* floating class-ab control
xmnab gp vabn gn vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ wide to save headroom under vabn
xmpab gn vabp gp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* class-ab references
xmpsn vabn ib_la vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=16 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 40 uA
xmnd2 vabn vabn nd vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd1 nd nd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one output finger
xmnsp vabp nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 40 uA
xmpd2 vabp vabp pd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd1 pd pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one output finger

* output devices
xmpo out gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=450 nf=90 ad=66.7 as=66.7 pd=486.68 ps=486.68 $ 90 x 5 um, replica 6 fingers
xmno out gn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=30 ad=18.56 as=18.56 pd=137.28 ps=137.28 $ 30 x 4 um, replica 2 fingers

* miller compensation
xccp gp zp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF
xccn gn zn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81 $ 0.5 pF
xrzp zp out vss sky130_fd_pr__res_high_po w=1.41 l=4.4 $ 1.3 kohm
xrzn zn out vss sky130_fd_pr__res_high_po w=1.41 l=4.4

* gain network
xr1 outs fb vss sky130_fd_pr__res_high_po w=1.41 l=17.6 $ 4.3 kohm
xr2 fb vss vss sky130_fd_pr__res_high_po w=1.41 l=17.6

cw_out out vss 100f $ estimated wire load
cw_gp gp vss 20f $ estimated wire load
cw_gn gn vss 20f $ estimated wire load
.ends
