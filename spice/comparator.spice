.subckt comparator vdd vss sense sref trim0 trim1 trim2 trim3 trim4 cal ib_comp cmp

* bias mirrors
xpb ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt ptail ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
* 80 uA tail for the p pair
xpr nref ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr nref nref vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt ntail nref vss vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9
* 80 uA tail for the n pair
xpd dref ib_comp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd dref dref vss vss sky130_fd_pr__nfet_01v8 l=4 w=20 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
* 20 unit fingers, so one finger sinks a twentieth of the bias current

* input resistors
xrp sense inp vss sky130_fd_pr__res_high_po w=1 l=5.71
xrn sref inn vss sky130_fd_pr__res_high_po w=1 l=5.71
* 2.24 kohm plus the 175 ohm source gives 1 mV per unit of about 0.42 uA

* trim dac
xf16 inp dref sf vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=16 ad=2.61 as=2.61 pd=23.22 ps=23.22
xsf sf vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0 inn dref s0 vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0 s0 trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 inn dref s1 vss sky130_fd_pr__nfet_01v8 l=4 w=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs1 s1 trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 inn dref s2 vss sky130_fd_pr__nfet_01v8 l=4 w=4 nf=4 ad=0.87 as=0.87 pd=7.74 ps=7.74
xs2 s2 trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 inn dref s3 vss sky130_fd_pr__nfet_01v8 l=4 w=8 nf=8 ad=1.45 as=1.45 pd=12.9 ps=12.9
xs3 s3 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4 inn dref s4 vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=16 ad=2.61 as=2.61 pd=23.22 ps=23.22
xs4 s4 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the switches sit at the sources, since an n switch at the input would be off near 1.55 V

* hysteresis
xhp inp dref shp vss sky130_fd_pr__nfet_01v8 l=4 w=30 nf=30 ad=4.64 as=4.64 pd=41.28 ps=41.28
xshp shp hsp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn inn dref shn vss sky130_fd_pr__nfet_01v8 l=4 w=30 nf=30 ad=4.64 as=4.64 pd=41.28 ps=41.28
xshn shn hsn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 30 units give 30 mV each way

* n input pair
xm1 pd1 inp ntail vss sky130_fd_pr__nfet_01v8 l=0.5 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm2 pd2 inn ntail vss sky130_fd_pr__nfet_01v8 l=0.5 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* 0.9 mS at 40 uA
xpd1 pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd2 pd2 pd2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* p input pair
xm3 nd3 inp ptail vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=24 nf=6 ad=4.64 as=4.64 pd=34.32 ps=34.32
xm4 nd4 inn ptail vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=24 nf=6 ad=4.64 as=4.64 pd=34.32 ps=34.32
* lvt closes the gap between the pairs at 1.62 V, cold
xnd3 nd3 nd3 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd4 nd4 nd4 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross mirrors
xnx4 px nd4 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppx px px vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpx2 nx pd2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnnx nx nx vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing output
xpo1 o1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpo2 o1 px vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xno1 o1 nd3 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xno2 o1 nx vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* twice the pair currents

* output buffer
xi1p x1 o1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n x1 o1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n x2 x1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xi3n x3 x2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4p cmp x3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74
xi4n cmp x3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* 30 fF load in about 100 ps

* hysteresis steering
xnp1 hsp_a x2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 hsp cal hsp_a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 hsp x2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnn2 hsp cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1 hsn_a x1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 hsn cal hsn_a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 hsn x1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2 hsn cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
