newtrak slew: linear-only mode, full-scale envelope steps into the PA load
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include benches/linear_only.spice

venv envsrc 0 pwl(0 0.2 1u 0.2 1.001u 0.7 2u 0.7 2.001u 0.2)
renv envsrc env 50
cenv env 0 0.2p

xlinear vdd 0 env out out ib_la ib_hold cal sense sref linear_stage
rpa out 0 50
cpa2 out 0 24p

.control
set num_threads=1
save v(out) v(env)
* the record ends just after the falling step's window
tran 0.05n 2.25u 0 0.2n
let slope = deriv(v(out)) / 1e6
meas tran rise_max max slope from=1u to=1.2u
meas tran fall_min min slope from=2u to=2.2u
let rise_v_per_us = rise_max
let fall_v_per_us = -fall_min
echo "rise_v_per_us = $&rise_v_per_us"
echo "fall_v_per_us = $&fall_v_per_us"
.endc
.end
