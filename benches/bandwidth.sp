newtrak bandwidth: linear-only mode, env to out with the PA load and the idle power stage
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include build/kit/stdcells.spice

vsupply vdd 0 {vdd}

venv envsrc 0 {venv} ac 1
renv envsrc env 50
cenv env 0 0.2p

* control levels as the logic leaves them in linear-only mode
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

linductor lx lxr 2.2u
rinductor lxr out 6.9
rpa out 0 50
cpa out 0 24p

.control
set num_threads=1
op
ac dec 100 10k 1g
let response = v(out) / v(env)
let real_part = real(response)
let imaginary_part = imag(response)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata response.dat real_part imaginary_part
.endc
.end
