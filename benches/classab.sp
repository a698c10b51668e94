newtrak classab: the linear stage's supply current and out under a 16 MHz triangle of current
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include benches/linear_only.spice

venv envsrc 0 0.45
renv envsrc env 50
cenv env 0 0.2p

* no DC load: in tracking the buck carries it
xlinear vdd 0 env out out ib_la ib_hold cal sense sref linear_stage

* the buck's ripple as the linear stage sees it in tracking: 8 mA either way, from 2 us on
itriangle 0 out pulse(0 16m 2u 31.2n 31.2n 0.1n 62.5n)
imean 0 out pwl(0 0 2u 0 2.001u -8m)

.control
set num_threads=1
save v(out) i(vsupply)
tran 0.1n 4u 0 0.2n uic
echo "amplitude_ma = 8"

* the pmos's mean current rises by less than the triangle's mean positive half
meas tran idle avg i(vsupply) from=1.5u to=2u
meas tran loaded avg i(vsupply) from=3u to=4u
let supply_step_ma = (idle - loaded) * 1000
echo "supply_step_ma = $&supply_step_ma"

* the ripple at out, to hold against the small-signal impedance's
meas tran out_mean avg v(out) from=3u to=4u
meas tran out_rms rms v(out) from=3u to=4u
let ripple_rms_mv = sqrt(out_rms^2 - out_mean^2) * 1000
echo "ripple_rms_mv = $&ripple_rms_mv"
.endc
.end
