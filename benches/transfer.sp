newtrak transfer: static error out - 2 env in linear-only mode, idle and with the PA load
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include benches/linear_only.spice

venv envsrc 0 0.45
renv envsrc env 50
cenv env 0 0.2p

* idle tracking point, 24 pF only
* the loop is broken between out and the gain network as in the stability bench; the
* network's 8.6 kohm against the output's few hundred ohm keeps voltage injection within
* a few tenths of a dB
xlinear vdd 0 env out outs ib_la ib_hold cal sense sref linear_stage
vprobe outs out dc 0 ac 1

* second stage on the same envelope with the PA load, its own bias and next stages
xbias_pa vdd 0 en ib_la_pa ib_hold_pa ib_comp_pa ib_drv_pa bias
xcomparator_pa vdd 0 sense_pa sref_pa low low low low high cal ib_comp_pa cmp_pa comparator
xpower_pa vdd 0 cmp_pa sw_en ib_drv_pa lx_pa out_pa power_stage
linductor_pa lx_pa lxr_pa 2.2u
rinductor_pa lxr_pa out_pa 6.9
cpa_pa out_pa 0 24p
xlinear_pa vdd 0 env out_pa out_pa ib_la_pa ib_hold_pa cal sense_pa sref_pa linear_stage
rpa out_pa 0 50

* out 1.4 V from 1.62 V with a 15 mA source, the most the output pmos is sized for
vpmos pmos_d 0 1.4
xpmos_test pmos_d pmos_g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=450 nf=90 ad=66.7 as=66.7 pd=486.68 ps=486.68
vpmos_g pmos_g 0 0

.control
set num_threads=1
dc venv 0.2 0.7 0.025

* PA load
let error_mv = (v(out_pa) - 2 * v(env)) * 1000
let worst = vecmax(abs(error_mv))
echo "static_error_mv = $&worst"
meas dc error_mv_out0p4 find error_mv at=0.2
meas dc error_mv_out0p9 find error_mv at=0.45
meas dc error_mv_out1p4 find error_mv at=0.7

* idle
let idle_error_mv = (v(out) - 2 * v(env)) * 1000
meas dc idle_error_mv_out0p4 find idle_error_mv at=0.2
meas dc idle_error_mv_out0p9 find idle_error_mv at=0.45
meas dc idle_error_mv_out1p4 find idle_error_mv at=0.7
* the sweep column is env's source, which no DC current separates from env
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata transfer_idle.dat v(out)

* DC loop gain at the idle point, far below the first pole
foreach level_env 0.2 0.45 0.7
  set level = "0p4"
  if $level_env = 0.45
    set level = "0p9"
  end
  if $level_env = 0.7
    set level = "1p4"
  end
  alter venv dc = $level_env
  op
  let gap = abs(v(out) - 2 * v(env))
  * a gain from a false operating point must not be printed
  if gap > 0.05
    echo "transfer: operating point at out $level is off 2 env"
    quit 1
  end
  set out_dc = "$&v(out)"
  ac lin 1 10 10
  let loop_gain = db(-v(out) / v(outs))
  echo "loop_out_v_out$level = $out_dc"
  echo "loop_gain_db_out$level = $&loop_gain"
end

* output pmos current with its gate at ground, drain at 1.4 V
op
let pmos_ma = -i(vpmos) * 1000
echo "pmos_full_drive_ma_out1p4 = $&pmos_ma"
.endc
.end
