.subckt comparator vdd vss sense sref trim0 trim1 trim2 trim3 trim4 cal ib_comp cmp

* bias
* unit groups are m copies of one w=1 finger, because pfet_01v8 with a total w of 4 and l of 2 or more has no valid model here
xpb ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 $ 20 units, one unit gives a twentieth of ib_comp
xpt ptail ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=56 nf=14 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ about 80 uA tail
xpn nb ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc vcas ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xnc vcas vcas vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ puts the folding nodes near 0.25 V

* input dividers
xra1a sense ra1_1 vss sky130_fd_pr__res_high_po w=2.85 l=52.41 $ 6.1 kohm units at 2.85 um, a width Magic draws, three in series for 18.3 kohm; four times the area of 1.41 um units halves the ratio mismatch that moves the trimmed centre over the output range
xra1b ra1_1 ra1_2 vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xra1c ra1_2 da vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xrb1a da inp vss sky130_fd_pr__res_high_po w=2.85 l=52.41 $ two units in parallel for 3.05 kohm; shorter units would add heads, each with a mismatch of its own
xrb1b da inp vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xra2a inp ra2_1 vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xra2b ra2_1 ra2_2 vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xra2c ra2_2 tp vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xrb2a tp vss vss sky130_fd_pr__res_high_po w=2.85 l=52.41 $ trim and hysteresis currents enter here, about 1.6 mV at sense per 0.5 uA
xrb2b tp vss vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xra3a sref ra3_1 vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xra3b ra3_1 ra3_2 vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xra3c ra3_2 db vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xrb3a db inn vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xrb3b db inn vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xra4a inn ra4_1 vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xra4b ra4_1 ra4_2 vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xra4c ra4_2 tn vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xrb4a tn vss vss sky130_fd_pr__res_high_po w=2.85 l=52.41
xrb4b tn vss vss sky130_fd_pr__res_high_po w=2.85 l=52.41

* divider compensation
xc1 inp sense sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 350 fF, a little over the pair's gate and the dividers' bodies at the tap, so a ramp reaches the pair without the 10 kohm lag; top plate on the tap, so the bottom plate's wiring loads sense
xc3 inn sref sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* trim dac
xf16 sf ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xsf sf vdd tn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the code switches
xb0 s0 ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0 s0 trim0 tp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 s1 ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xs1 s1 trim1 tp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 s2 ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xs2 s2 trim2 tp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 s3 ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xs3 s3 trim3 tp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4 s4 ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xs4 s4 trim4 tp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the taps sit below 0.1 V, so n switches pass the currents at every code

* hysteresis
xh sh ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ 10 units, 16 mV each way at sense
xhp sh hsp tp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn sh hsn tn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd sh cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the current is steered, never switched off, so its source stays in saturation

* input pair
xm3 fa inn ptail ptail sky130_fd_pr__pfet_01v8_lvt l=1 w=48 nf=12 ad=7.54 as=7.54 pd=56.42 ps=56.42 $ well on the common source, inputs reach 0.7 V at 1.62 V; area for offset
xm4 fb inp ptail ptail sky130_fd_pr__pfet_01v8_lvt l=1 w=48 nf=12 ad=7.54 as=7.54 pd=56.42 ps=56.42

* folded cascode
xsk3 fa nb vss vss sky130_fd_pr__nfet_01v8 l=2 w=32 nf=4 ad=5.8 as=5.8 pd=41.74 ps=41.74 $ the whole tail, so no branch starves; l=2 for matching at 0.19 V of vdsat
xsk4 fb nb vss vss sky130_fd_pr__nfet_01v8 l=2 w=32 nf=4 ad=5.8 as=5.8 pd=41.74 ps=41.74
xk3 ca vcas fa vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xk4 o1 vcas fb vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xl3 ca ca vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, for a fast o1; larger ones cost more delay than the offset they save
xl4 o1 ca vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second stage
xq o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.1 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ shortest lvt, a small gate on o1 for the current it gives o2
xq3 d2 ca vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.1 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ replica at ca, so o2 trips where o1 equals ca
xd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xq2 o2 d2 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1.54 nf=1 ad=0.45 as=0.45 pd=3.66 ps=3.66 $ 3 % over xd2, for the short xq's higher current at o2's trip; the centre moves about 0.25 mV per %

* output buffer
xi1p x1 o2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n x1 o2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n x2 x1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xi3n x3 x2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4p cmp x3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74
xi4n cmp x3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 30 fF load in about 100 ps

* hysteresis steering
xnp1 hsp_a x1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 hsp cal hsp_a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 hsp x1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnn2 hsp cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1 hsn_a x2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 hsn cal hsn_a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 hsn x2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2 hsn cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
