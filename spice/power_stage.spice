.subckt power_stage_inv in out vdd vss wn=0.42 wp=0.84 nfn=1 nfp=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nfn} ad={0.29*wn/nfn*(nfn/2+1)} as={0.29*wn/nfn*(nfn/2+1)} pd={2*(wn/nfn+0.29)*(nfn/2+1)} ps={2*(wn/nfn+0.29)*(nfn/2+1)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nfp} ad={0.29*wp/nfp*(nfp/2+1)} as={0.29*wp/nfp*(nfp/2+1)} pd={2*(wp/nfp+0.29)*(nfp/2+1)} ps={2*(wp/nfp+0.29)*(nfp/2+1)}
.ends

.subckt power_stage_nand3 a b c y vdd vss wn=1.2 wp=0.84 wpa=0.84
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={0.29*wpa} as={0.29*wpa} pd={2*wpa+0.58} ps={2*wpa+0.58}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt power_stage pvdd pvss cmp sw_en ib_drv lx out

* inputs
xicmp cmp cmpb pvdd pvss power_stage_inv wn=2 wp=1.5 $ strong nmos, cmpb falls fast and starts the low-side turn-off
xien1 sw_en enb pvdd pvss power_stage_inv wn=0.42 wp=0.84
xien2 enb en pvdd pvss power_stage_inv wn=0.42 wp=0.84

* delay bias
xpd ib_drv ib_drv pvdd pvdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the usual consumer diode, more headroom for the bias sink
xcib pvdd ib_drv pvdd pvdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.75 pF at the diode's 1.2 to 1.35 V of gate drive over the corners; ib_drv rides pvdd's ring while the sink stays on vss, so the starve current holds
xpc nbias ib_drv pvdd pvdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd nbias nbias pvss pvss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high-side off sense and delay
* the sense inverter is skewed to trip high, near where the pmos switch stops conducting
* both delays charge a mos gate and end at a threshold-referenced trip, so they shrink where thresholds are high and the supply low, against the logic
xshs hg hgb pvdd pvss power_stage_inv wn=0.42 wp=3
xdhs1 ua ib_drv pvdd pvdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ starve, 10 uA
xdhs2 u1 hgb ua pvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdhs3 u1 hgb pvss pvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchs pvdd u1 pvdd pvdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.9 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 11 fF with the 10 uA starve current, gone once u1 nears pvdd - vtp
xbhs1 u1b u1 pvss pvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak against the lvt pmos, trips high
xbhs3 u1b u1 pvdd pvdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbhs2 u1b hs_off pvdd pvss power_stage_inv wn=0.42 wp=0.84

* low-side off sense and delay
* the sense inverter is skewed to trip low, near the nmos switch threshold
xsls1 lgb lg pvss pvss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsls2 lgb lg pvdd pvdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt, a standard pmos barely conducts here at ss_cold
xdls1 u2 lgb pvdd pvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdls2 u2 lgb ub pvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdls3 ub nbias pvss pvss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starve, 10 uA
xcls pvss u2 pvss pvss sky130_fd_pr__nfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 6 fF, smaller, this edge has more logic delay
xbls1 ls_off u2 pvss pvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near vtn
xbls2 ls_off u2 pvdd pvdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high-side driver
xnhs cmp en ls_off hsn pvdd pvss power_stage_nand3 wn=1.2 wp=0.84 wpa=0.42 $ narrow pmos on cmp holds the falling edge within 1 ns of the rising one at ss_cold
xhd1 hsn hd1 pvdd pvss power_stage_inv wn=1.5 wp=5
xhd2 hd1 hd2 pvdd pvss power_stage_inv wn=14 wp=15 nfn=2 nfp=3
xhd3 hd2 hd3 pvdd pvss power_stage_inv wn=35 wp=110 nfn=7 nfp=22
xhd4 hd3 hg pvdd pvss power_stage_inv wn=300 wp=350 nfn=60 nfp=70 $ taper 5 into the 5.6 pF switch gate, skewed for a fast turn-on
cwhg hg pvss 150f $ estimated wire load

* low-side driver
xnls cmpb en hs_off lsn pvdd pvss power_stage_nand3 wn=1.2 wp=0.84 wpa=5 $ wide pmos on cmpb for a fast low-side turn-off
xld1 lsn ld1 pvdd pvss power_stage_inv wn=4 wp=4
xld2 ld1 ld2 pvdd pvss power_stage_inv wn=10 wp=35 nfn=2 nfp=7
xld3 ld2 lg pvdd pvss power_stage_inv wn=100 wp=110 nfn=20 nfp=22 $ taper 5 into the 2.2 pF switch gate, skewed for a fast turn-off
cwlg lg pvss 100f $ estimated wire load

* switches
xhs lx hg pvdd pvdd sky130_fd_pr__pfet_01v8 w=3100 l=0.15 nf=620 ad=451 as=451 pd=3290 ps=3290 $ 1.44 ohm at ss_hot with 1.62 V drive, limit 1.5
xls lx lg pvss pvss sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=240 ad=175 as=175 pd=1280 ps=1280 $ 0.96 ohm at ss_hot, limit 1
cwlx lx pvss 300f $ estimated wire load

* supply decoupling beside the switches
* the kit gives its 1.8 V models for gate voltages up to 1.95 V; at ff the rail is 1.98 V and the
* pins' ring lifts it about 60 mV more at the edges (supply bench), the stress the switch gates see too
xdec pvss pvdd pvss pvss sky130_fd_pr__nfet_01v8 w=12800 l=2 nf=2560 ad=1857 as=1857 pd=13553 ps=13553 $ 205 pF in 2560 units of 5/2; 0.05 to 0.07 ohm of channel and 0.02 ohm of gate poly in parallel, well under the 0.3 ohm that keeps each edge's spike small

* damping of the pins' ring with the decoupling, near its 3.1 ohm characteristic impedance
* the gate stays on pvdd, because a gate behind the resistor stalled the transient's newton steps
xdampc pdamp pvdd pdamp pvss sky130_fd_pr__nfet_01v8 w=12800 l=2 nf=2560 ad=1857 as=1857 pd=13553 ps=13553 $ as large as the decoupling, so the branch damps from well below the ring
xdampr pdamp pvss sky130_fd_pr__res_generic_po w=16 l=1 $ 3 ohm of 48 ohm/sq poly

* anti-ringing switch
* the gate stays on the lx side, because its 2 pF on out would cost about 3 degrees of phase margin at tt
xgarn en arn pvdd pvss power_stage_inv wn=2 wp=4
xgarp arn arp pvdd pvss power_stage_inv wn=4 wp=8
xarn lx arn ar pvss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=30.5 as=30.5 pd=222.2 ps=222.2 $ carries the lower half of the out range
xarp lx arp ar pvdd sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=120 ad=88.5 as=88.5 pd=645.4 ps=645.4 $ low threshold keeps the gate under 90 ohm near 0.8 V at ss_cold, where both devices have only 0.8 V of drive
xrar ar out pvss sky130_fd_pr__res_high_po w=1.41 l=2.35 $ 0.82 kohm at tt, near the lx tank impedance
.ends
