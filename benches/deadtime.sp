newtrak power stage: dead times, delay, body diode and ringing
.include spice/bias.spice
.include spice/power_stage.spice
.param vout=0.6 period=100n toff=0.8u

* supplies, one per instance
vdb vddb 0 {vdd}
vd1 vdd1 0 {vdd}

* bias, its unused outputs into diode loads
xb vddb 0 vddb ib_la ib_hold ib_comp ib_drv bias
xll ib_la ib_la vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlh ib_hold ib_hold vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc ib_comp ib_comp vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switching stage into the inductor
vcmp cmp 0 pulse(0 {vdd} 20n 100p 100p {period/2-100p} {period})
ven sw_en 0 pwl(0 {vdd} {toff} {vdd} {toff+100p} 0)
xps vdd1 0 cmp sw_en ib_drv lx out power_stage
lbuck lx lm 2.2u
rbuck lm out 6.9
rhold out oh 1
vhold oh 0 {vout}
chold out 0 24p

* threshold replicas, one finger of each switch
vgr gr 0 pwl(0 0 1u 1.2)
vdr dr 0 0.1
xrn dr gr 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsr sr 0 {vdd}
vgp gp 0 pwl(0 {vdd} 1u {vdd-1.2})
vdp dp 0 {vdd-0.1}
xrp dp gp sr sr sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
option method=gear

* switching
tran 10p 1u 0 100p
let vdd_v = v(vdd1)[0]
let vdrop_ib_drv = vdd_v - v(ib_drv)[0]
echo "vdrop_ib_drv = $&vdrop_ib_drv"

* switch thresholds at 100 nA per square, from the ramped replicas
meas tran vtn find v(gr) when i(vdr)=-3.333u
let idp = -i(vsr)
meas tran vgp_on find v(gp) when idp=3.333u
let vtp = vdd_v - vgp_on
echo "vtn = $&vtn"
echo "vtp = $&vtp"
let thp = vdd_v - vtp
let thn = vtn
let vhalf = vdd_v / 2
let tc = 0.62u
let tc2 = tc + 80n
meas tran t_hg_off when v(xps.hg)=thp rise=1 from=$&tc
meas tran t_lg_on when v(xps.lg)=thn rise=1 from=$&tc
meas tran t_lg_off when v(xps.lg)=thn fall=1 from=$&tc2
meas tran t_hg_on when v(xps.hg)=thp fall=1 from=$&tc2
let dead_hs_to_ls_ns = (t_lg_on - t_hg_off) * 1e9
let dead_ls_to_hs_ns = (t_hg_on - t_lg_off) * 1e9
echo "dead_hs_to_ls_ns = $&dead_hs_to_ls_ns"
echo "dead_ls_to_hs_ns = $&dead_ls_to_hs_ns"

* body diode drop
* taken as the mean depth of lx below vss over the middle half of the low-to-high dead time, clear of both switching edges, with the inductor's current at that time
let t_diode_start = t_lg_off + 0.25 * (t_hg_on - t_lg_off)
let t_diode_end = t_lg_off + 0.75 * (t_hg_on - t_lg_off)
meas tran lx_diode avg v(lx) from=$&t_diode_start to=$&t_diode_end
meas tran il_diode avg i(lbuck) from=$&t_diode_start to=$&t_diode_end
let diode_drop_v = -lx_diode
let diode_current_ma = il_diode * 1e3
echo "diode_drop_v = $&diode_drop_v"
echo "diode_current_ma = $&diode_current_ma"
meas tran t_cmp_fall when v(cmp)=vhalf fall=1 from=$&tc
meas tran t_lx_fall when v(lx)=vhalf fall=1 from=$&tc
meas tran t_cmp_rise when v(cmp)=vhalf rise=1 from=$&tc2
meas tran t_lx_rise when v(lx)=vhalf rise=1 from=$&tc2
let delay_fall_ns = (t_lx_fall - t_cmp_fall) * 1e9
let delay_rise_ns = (t_lx_rise - t_cmp_rise) * 1e9
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
meas tran il_avg avg i(lbuck) from=0.62u to=0.72u
let il_avg_ma = il_avg * 1e3
echo "il_avg_ma = $&il_avg_ma"

* ringing after sw_en falls
meas tran ring_pp_0_50n pp v(lx) from=0.802u to=0.85u
meas tran ring_pp_50_100n pp v(lx) from=0.85u to=0.9u
meas tran ring_pp_100_200n pp v(lx) from=0.9u to=1u
echo "ring_pp_0_50n = $&ring_pp_0_50n"
echo "ring_pp_50_100n = $&ring_pp_50_100n"
echo "ring_pp_100_200n = $&ring_pp_100_200n"
.endc
.end
