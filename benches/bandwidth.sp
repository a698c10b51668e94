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

* with assist=1 a source carries the PA's DC current, as the buck does in tracking, so the
* stage idles at its level; the rows run without it
.param assist=0
iassist 0 out {assist * 2 * venv / 50}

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
