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

* the buck's ripple as the linear stage sees it in tracking: 8 mA either way, from 7 us on;
* gn reaches its idle level about 6 us after the supply ramp at ss_cold, behind the hold
* servo's slew and the 0.3 to 0.8 us of its coupling network
itriangle 0 out pulse(0 16m 7u 31.2n 31.2n 0.1n 62.5n)
imean 0 out pwl(0 0 7u 0 7.001u -8m)

.control
set num_threads=1
save v(out) i(vsupply)
tran 0.1n 9u 0 0.2n uic
echo "amplitude_ma = 8"

* the pmos's mean current rises by less than the triangle's mean positive half
meas tran idle avg i(vsupply) from=6.5u to=7u
meas tran loaded avg i(vsupply) from=8u to=9u
let supply_step_ma = (idle - loaded) * 1000
echo "supply_step_ma = $&supply_step_ma"

* the ripple at out, to hold against the small-signal impedance's
meas tran out_mean avg v(out) from=8u to=9u
meas tran out_rms rms v(out) from=8u to=9u
let ripple_rms_mv = sqrt(out_rms^2 - out_mean^2) * 1000
echo "ripple_rms_mv = $&ripple_rms_mv"
.endc
.end
