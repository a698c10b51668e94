newtrak zout: closed-loop output impedance of the linear stage at 16 MHz, linear-only mode
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include build/kit/stdcells.spice

vsupply vdd 0 {vdd}

venv envsrc 0 0.45
renv envsrc env 50
cenv env 0 0.2p

ven ensrc 0 {vdd}
xbuf_en ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vcal calsrc 0 0
xbuf_cal calsrc 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
vsw swsrc 0 0
xbuf_sw swsrc 0 0 vdd vdd sw_en sky130_fd_sc_hd__buf_2
vlow low 0 0
vhigh high 0 {vdd}

xlinear vdd 0 env out out ib_la cal ib_sense sense sref linear_stage
xcomparator vdd 0 sense sref low low low low high cal ib_comp cmp comparator
xpower vdd 0 cmp sw_en ib_drv lx out power_stage
xbias vdd 0 en ib_la ib_sense ib_comp ib_drv bias

* the buck's ripple frequency, injected as a current into out
iprobe 0 out dc 0 ac 1
linductor lx lxr 2.2u
rinductor lxr out 6.9
rpa out 0 50
cpa out 0 24p

.control
set num_threads=1
op
ac lin 1 16meg 16meg
let z = mag(v(out))
let l_eq = z / (2 * pi * 16e6) * 1e9
echo "z_16mhz_ohm = $&z"
echo "l_eq_nh = $&l_eq"
.endc
.end
