newtrak transfer: static error out - 2 env in linear-only mode with the PA load
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include benches/linear_only.spice

venv envsrc 0 0.45
renv envsrc env 50
cenv env 0 0.2p

xlinear vdd 0 env out out ib_la ib_hold cal sense sref linear_stage
rpa out 0 50

* out 1.4 V from 1.62 V with a 15 mA source, the most the output pmos is sized for
vpmos pmos_d 0 1.4
xpmos_test pmos_d pmos_g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=450 nf=90 ad=66.7 as=66.7 pd=486.68 ps=486.68
vpmos_g pmos_g 0 0

.control
set num_threads=1
dc venv 0.2 0.7 0.025
let error_mv = (v(out) - 2 * v(env)) * 1000
let worst = vecmax(abs(error_mv))
echo "static_error_mv = $&worst"
meas dc error_mv_out0p4 find error_mv at=0.2
meas dc error_mv_out0p9 find error_mv at=0.45
meas dc error_mv_out1p4 find error_mv at=0.7

* output pmos current with its gate at ground, drain at 1.4 V
op
let pmos_ma = -i(vpmos) * 1000
echo "pmos_full_drive_ma_out1p4 = $&pmos_ma"
.endc
.end
