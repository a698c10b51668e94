newtrak stability: loop gain of the linear amplifier by voltage injection, 24 pF only
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include benches/linear_only.spice

venv envsrc 0 {venv}
renv envsrc env 50
cenv env 0 0.2p

* the loop is broken between the output (force) and the gain network (sense);
* the network's 9 kohm against the output's few ohm keeps voltage injection exact
xlinear vdd 0 env out outs ib_la ib_hold cal sense sref linear_stage
vprobe outs out dc 0 ac 1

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
