.subckt linear_amplifier vdd vss env out outs ib_la ib_hold gp gn

* bias mirrors
xmpb ib_la ib_la vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4/0.5, lvt keeps the pin about 0.6 V below vdd
xmpn nbias ib_la vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2/0.5 for the small sinks
xmpf nfold ib_la vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnf nfold nfold vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4/0.5 for the folding sinks
xmpvcn vcn ib_la vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ folding nodes near 0.18 V at tt and 0.25 V at ff_hot, where the pair needs the room at env 0.2 V
xmnvcp vcp nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.75 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ leaves about 0.2 V across the top mirror at tt and 0.25 V at ff_hot

* tail and input pair
xmpt tail ib_la vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=160 nf=40 ad=24.36 as=24.36 pd=180.18 ps=180.18 $ 40 units, about 450 uA
xmi1 fold2 env tail tail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=320 nf=32 ad=49.3 as=49.3 pd=349.86 ps=349.86 $ 3.4 mS at 225 uA
xmi2 fold1 fb tail tail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=320 nf=32 ad=49.3 as=49.3 pd=349.86 ps=349.86

* folding sinks and cascodes
xmn1 fold1 nfold vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=112 nf=28 ad=17.4 as=17.4 pd=128.7 ps=128.7 $ 28 units, 55 to 85 uA left for each branch at tt; wide for 0.1 V vdsat under the pair's headroom
xmn2 fold2 nfold vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=112 nf=28 ad=17.4 as=17.4 pd=128.7 ps=128.7
xmnc1 m1 vcn fold1 vss sky130_fd_pr__nfet_01v8 l=0.3 w=40 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ l=0.3 for the gain under load, 40 um for the gm that the output impedance at 16 MHz needs
xmnc2 gp vcn fold2 vss sky130_fd_pr__nfet_01v8 l=0.3 w=40 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9

* top mirror
xmp3 top1 m1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.75 w=96 nf=16 ad=15.66 as=15.66 pd=113.22 ps=113.22 $ wide and long, saturated with its cascode in the 0.45 V that the output pmos leaves above gp at ff_hot
xmp4 top2 m1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.75 w=96 nf=16 ad=15.66 as=15.66 pd=113.22 ps=113.22
xmpc3 m1 vcp top1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=96 nf=16 ad=15.66 as=15.66 pd=113.22 ps=113.22 $ l=0.5 for the gain at gp
xmpc4 gp vcp top2 vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=96 nf=16 ad=15.66 as=15.66 pd=113.22 ps=113.22

* quasi-floating nmos gate
xccab gn gp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, gn follows 0.92 to 0.94 of gp at 16 MHz (zout); top plate on gn so that the bottom plate's load falls on the driven gp
xrhold gn hold vss sky130_fd_pr__res_high_po w=0.35 l=148 $ 148 kohm at tt (155 kohm drawn in eight segments), about 0.3 us with the coupling cap, so gn is back at its idle level 2 us after ready

* hold fingers
* four output fingers carry Iq x 4/30 with their drains at out, so drain-induced
* threshold shift moves them as it moves the output nmos
xmhb ib_hold ib_hold vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ l=1 holds the copy ratio as hd moves with out
xmhs hd ib_hold vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=152 nf=38 ad=23.2 as=23.2 pd=171.6 ps=171.6 $ 19 units, Iq 1.7 to 1.9 mA at tt; 57 % efficiency at ff_hot sets the top now that Iq no longer dips at 0.4 V
xmh hd hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 4 fingers of the output nmos

* hold servo
* no follower serves 0.4 to 1.4 V from 1.62 V, so a small amplifier compares hd with out
* through matched halving dividers and drives the fingers' gates
xrdh1_1 hd xrdh1_1 vss sky130_fd_pr__res_high_po w=0.35 l=17.9 $ 150 kohm in eight drawn segments, 17.9 um so that with eight heads the total stays 150 kohm
xrdh1_2 xrdh1_1 xrdh1_2 vss sky130_fd_pr__res_high_po w=0.35 l=17.9 $ 2 to 3 % of the fingers' current at out 1.4 V; pole with the pair's gate near 140 MHz
xrdh1_3 xrdh1_2 xrdh1_3 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh1_4 xrdh1_3 xrdh1_4 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh1_5 xrdh1_4 xrdh1_5 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh1_6 xrdh1_5 xrdh1_6 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh1_7 xrdh1_6 xrdh1_7 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh1_8 xrdh1_7 hdh vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh2_1 hdh xrdh2_1 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh2_2 xrdh2_1 xrdh2_2 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh2_3 xrdh2_2 xrdh2_3 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh2_4 xrdh2_3 xrdh2_4 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh2_5 xrdh2_4 xrdh2_5 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh2_6 xrdh2_5 xrdh2_6 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh2_7 xrdh2_6 xrdh2_7 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdh2_8 xrdh2_7 vss vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo1_1 out xrdo1_1 vss sky130_fd_pr__res_high_po w=0.35 l=17.9 $ the same segments as the hd divider, so the two ratios match when interdigitated
xrdo1_2 xrdo1_1 xrdo1_2 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo1_3 xrdo1_2 xrdo1_3 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo1_4 xrdo1_3 xrdo1_4 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo1_5 xrdo1_4 xrdo1_5 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo1_6 xrdo1_5 xrdo1_6 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo1_7 xrdo1_6 xrdo1_7 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo1_8 xrdo1_7 outh vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo2_1 outh xrdo2_1 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo2_2 xrdo2_1 xrdo2_2 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo2_3 xrdo2_2 xrdo2_3 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo2_4 xrdo2_3 xrdo2_4 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo2_5 xrdo2_4 xrdo2_5 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo2_6 xrdo2_5 xrdo2_6 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo2_7 xrdo2_6 xrdo2_7 vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xrdo2_8 xrdo2_7 vss vss sky130_fd_pr__res_high_po w=0.35 l=17.9
xmst st ib_la vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter-width unit, 1.8 to 5.6 uA over the corners
xmsa sa hdh st st sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 to 0.7 V in, as the main pair; 14 to 28 uS
xmsb so outh st st sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsk1 sa nfold vss vss sky130_fd_pr__nfet_01v8 l=4 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4.5 to 7.2 uA, above the tail; l=4 because their mismatch reaches hd through the pair's small gm
xmsk2 so nfold vss vss sky130_fd_pr__nfet_01v8 l=4 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsc1 sm vcn sa vss sky130_fd_pr__nfet_01v8 l=0.3 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ folding nodes at 0.12 to 0.26 V
xmsc2 hold vcn so vss sky130_fd_pr__nfet_01v8 l=0.3 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsm1 sm sm vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so the diode's drop leaves its cascode saturated at ss_cold
xmsm2 hold sm vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.4 pF, dominant pole; hold to hd gains 17, so with the dividers and the pair the loop crosses near 10 MHz at tt, well under the 140 MHz divider pole

* output devices parked while the bias is off
xmok ok ib_hold vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=32 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 4 copies, ok high once ib_hold flows, so no port for en is needed
xmokn ok vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 14 uA at ff_cold and 1.98 V, the copies in triode hold ok within 40 mV of vdd
xmokp okb ok vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmoki okb ok vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmparkp gp ok vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few uA is enough, the gates see only leakage while parked
xmparkn gn okb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output devices
xmpo out gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=450 nf=90 ad=66.7 as=66.7 pd=486.68 ps=486.68 $ 90 x 5 um, 19 mA at out 1.4 V from 1.62 V, ss_cold
xmno out gn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=30 ad=18.56 as=18.56 pd=137.28 ps=137.28 $ 30 x 4 um

* miller compensation
xccp gp zp sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ 2.3 pF, for 60 degrees at ff_cold with the drawn stage's wiring
xrzp zp out vss sky130_fd_pr__res_high_po w=1.41 l=2 $ 0.74 kohm at tt, more pushes the crossing up at ff_cold

* gain network
xr1 outs fb vss sky130_fd_pr__res_high_po w=1.41 l=17.6 $ 4.3 kohm
xr2 fb vss vss sky130_fd_pr__res_high_po w=1.41 l=17.6

.ends
