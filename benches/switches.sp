newtrak power stage at rest: switch resistance, idle current, lx capacitance and damping
.include spice/bias.spice
.include spice/power_stage.spice
.param vout=0.6

* supplies, one per group
vdb vddb 0 {vdd}
vd2 vdd2 0 {vdd}
vd3 vdd3 0 {vdd}
vd4 vdd4 0 {vdd}
vd6 vdd6 0 {vdd}

* bias, its unused outputs into diode loads
xb vddb 0 vddb ib_la ib_hold ib_comp ib_drv bias
xll ib_la ib_la vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlh ib_hold ib_hold vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld ib_drv ib_drv vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 vddb 0 vddb ibh ibl spare1 spare2 bias
xls1 spare1 spare1 vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xls2 spare2 spare2 vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3 vddb 0 vddb ibd1 ibd2 ibd3 spare3 bias
xls3 spare3 spare3 vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idle stage, for supply current and lx capacitance
xpi vdd4 0 0 0 ib_comp lxi outi power_stage
vlxi lxi 0 dc {vout} ac 1
vouti outi 0 {vout}

* idle stages against a held out, for the damping path
xpd1 vdd6 0 0 0 ibd1 lxd1 outd1 power_stage
vlxd1 lxd1 0 dc 0.4 ac 1
voutd1 outd1 0 0.4
xpd2 vdd6 0 0 0 ibd2 lxd2 outd2 power_stage
vlxd2 lxd2 0 dc 0.9 ac 1
voutd2 outd2 0 0.9
xpd3 vdd6 0 0 0 ibd3 lxd3 outd3 power_stage
vlxd3 lxd3 0 dc 1.4 ac 1
voutd3 outd3 0 1.4

* static stages for switch resistance
xph vdd2 0 vdd2 vdd2 ibh lxh outh power_stage
vlxh lxh 0 {vdd-0.1}
vouth outh 0 {vout}
xpl vdd3 0 0 vdd3 ibl lxl outl power_stage
vlxl lxl 0 0.1
voutl outl 0 {vout}

.control
set num_threads=1

* switch resistance and idle
op
let r_hs = 0.1 / i(vlxh)
let r_ls = -0.1 / i(vlxl)
let i_idle_ua = -i(vd4) * 1e6
echo "r_hs = $&r_hs"
echo "r_ls = $&r_ls"
echo "i_idle_ua = $&i_idle_ua"
ac lin 1 10meg 10meg
let c_lx_idle_pf = -imag(i(vlxi)) / (2 * 3.14159265 * 10e6) * 1e12
echo "c_lx_idle_pf = $&c_lx_idle_pf"

* damping resistance at the lx tank's resonance, the series resistance of the lx to out path
let f_ring = 1 / (2 * 3.14159265 * sqrt(2.2u * c_lx_idle_pf * 1e-12))
let f_ring_mhz = f_ring / 1e6
echo "f_ring_mhz = $&f_ring_mhz"
ac lin 1 $&f_ring $&f_ring
let r_damp_out_0v4 = 1 / real(-i(vlxd1))
let r_damp_out_0v9 = 1 / real(-i(vlxd2))
let r_damp_out_1v4 = 1 / real(-i(vlxd3))
echo "r_damp_out_0v4 = $&r_damp_out_0v4"
echo "r_damp_out_0v9 = $&r_damp_out_0v9"
echo "r_damp_out_1v4 = $&r_damp_out_1v4"
.endc
.end
