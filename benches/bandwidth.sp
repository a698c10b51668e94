newtrak bandwidth: linear-only mode, env to out with the PA load and the idle power stage
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include benches/linear_only.spice

venv envsrc 0 {venv} ac 1
renv envsrc env 50
cenv env 0 0.2p

xlinear vdd 0 env out out ib_la ib_hold cal sense sref linear_stage
rpa out 0 50

* the model bench sets this source to the PA's DC current, as the buck carries it in
* tracking, so the stage idles at its level; the rows run with it at zero
iassist 0 out dc 0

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
