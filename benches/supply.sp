newtrak supply: the rails through the package pins, buck switching at env 0.2, 0.45 and 0.7 V and across steps
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include spice/newtrak.spice

* one board supply ramped from zero, so no operating point is needed
vboard board 0 pwl(0 0 1u {vdd})

* each supply pin as a bond wire of about 1 mm
lpin_vdd board vdd_pin 1n
rpin_vdd vdd_pin vdd 50m
lpin_vss 0 vss_pin 1n
rpin_vss vss_pin vss 50m
lpin_pvdd board pvdd_pin 1n
rpin_pvdd pvdd_pin pvdd 50m
lpin_pvss 0 pvss_pin 1n
rpin_pvss pvss_pin pvss 50m

* the logic's outputs on the chip's rails: code 16, cal low, switching from 3 us
* there is no logic here, so no clock
xbuf_t4 vdd vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf_t3 vss vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf_t2 vss vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf_t1 vss vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf_t0 vss vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_cal vss vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
vsw swsrc 0 pwl(0 0 3u 0 3.001u 1)
bsw swin vss v = v(swsrc) * v(vdd, vss)
xbuf_sw swin vss vss vdd vdd sw_en sky130_fd_sc_hd__buf_2

* the board's enable and envelope; env at 0.45 V until 4.5 us, then 0.2, 0.7 and 0.45 V
ven ensrc 0 pwl(0 0 1.1u 0 1.101u {vdd})
ren ensrc en 100
venv envsrc 0 pwl(0 0.45 4.5u 0.45 4.52u 0.2 6u 0.2 6.02u 0.7 7.5u 0.7 7.52u 0.45 8.5u 0.45)
renv envsrc env 50
cenv env 0 0.2p

xdut vdd vss pvdd pvss env out lx en cmp trim0 trim1 trim2 trim3 trim4 cal sw_en newtrak_analog

* off-chip inductor at Q = 20 near 10 MHz, and the PA, both on the board's ground
linductor lx lxr 2.2u
rinductor lxr out 6.9
rpa out 0 50
cpa out 0 24p

.control
set num_threads=1
option klu
save v(board) v(vdd) v(vss) v(pvdd) v(pvss) v(env) v(out) v(lx)
tran 0.05n 8.5u 0 0.2n uic
let rail = v(vdd) - v(vss)
let power_rail = v(pvdd) - v(pvss)
let ground_shift = v(pvss) - v(vss)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata supply.dat v(board) rail power_rail v(env) v(out) v(lx) ground_shift
.endc
.end
