newtrak stability: loop gain of the linear amplifier by voltage injection, 24 pF only
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include build/kit/stdcells.spice

vsupply vdd 0 {vdd}

venv envsrc 0 {venv}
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

* the loop is broken between the output (force) and the gain network (sense);
* the network's 10 kohm against the output's few ohm keeps voltage injection exact
xlinear vdd 0 env out outs ib_la cal ib_sense sense sref linear_stage
vprobe outs out dc 0 ac 1
xcomparator vdd 0 sense sref low low low low high cal ib_comp cmp comparator
xpower vdd 0 cmp sw_en ib_drv lx out power_stage
xbias vdd 0 en ib_la ib_sense ib_comp ib_drv bias

linductor lx lxr 2.2u
rinductor lxr out 6.9
cpa out 0 24p

.control
set num_threads=1
op
ac dec 500 10k 2g
let loop = -v(out) / v(outs)
let real_part = real(loop)
let imaginary_part = imag(loop)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.dat real_part imaginary_part
.endc
.end
