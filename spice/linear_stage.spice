.include linear_amplifier.spice
.include current_sense.spice

.subckt linear_stage vdd vss env out outs ib_la ib_hold cal sense sref
xamp vdd vss env out outs ib_la ib_hold gp gn linear_amplifier
xsense vdd vss gp gn out cal sense sref current_sense

* supply decoupling, one device for each drawn row of 13 units of 8 x 16/2 um
xmdc1 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=1664 nf=104 ad=241.28 as=301.6 pd=1694.16 ps=2117.7 $ 26.4 pF a row at 1.62 V and ss_hot, 105.5 pF in all, where 100 pF held vdd - vss to 4.7 mV at ff_hot through the pins
xmdc2 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=1664 nf=104 ad=241.28 as=301.6 pd=1694.16 ps=2117.7 $ l=2 keeps the channel at 0.13 ohm for the bank at ss_hot and 1.62 V, from 5.2 kohm/sq x L/W / 12 a finger
xmdc3 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=1664 nf=104 ad=241.28 as=301.6 pd=1694.16 ps=2117.7 $ gates contacted at both ends, so poly and contacts add 0.16 ohm and the planes 0.18, 0.47 ohm in all at worst
xmdc4 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=1664 nf=104 ad=241.28 as=301.6 pd=1694.16 ps=2117.7 $ gate at vdd, 1.98 V plus ripple at the ff corners, above the 1.95 V of VGS to which the kit gives its models, the same stress as on the output devices' gates
.ends linear_stage
