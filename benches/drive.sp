newtrak power stage: drive energy a cycle, with lx open
.include spice/bias.spice
.include spice/power_stage.spice
.param vout=0.6 period=100n

* supplies, one per instance
vdb vddb 0 {vdd}
vd4 vdd4 0 {vdd}
vd5 vdd5 0 {vdd}

* bias, its unused outputs into diode loads
xb vddb 0 vddb ib_la ib_hold ib_comp ib_drv bias
xll ib_la ib_la vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld ib_drv ib_drv vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switching stage with lx open, the lx wiring and junctions included
vcmp cmp 0 pulse(0 {vdd} 20n 100p 100p {period/2-100p} {period})
xpe vdd5 0 cmp vdd5 ib_hold lxe oute power_stage
voute oute 0 {vout}

* idle stage with the same input, whose supply current the drive energy leaves out
xpi vdd4 0 cmp 0 ib_comp lxi outi power_stage
vlxi lxi 0 {vout}
vouti outi 0 {vout}

.control
set num_threads=1
option method=gear

* the second cycle, since every cycle's drive energy is within 0.1 % of the others
tran 10p 0.23u 0 100p
let vdd_v = v(vdd5)[0]
meas tran q5 integ i(vd5) from=0.12u to=0.22u
meas tran iq5 avg i(vd4) from=0.12u to=0.22u
let e_cycle_pj = -(q5 - iq5 * 100n) * vdd_v * 1e12
echo "e_cycle_pj = $&e_cycle_pj"
.endc
.end
