newtrak zout: closed-loop output impedance of the linear stage at 16 MHz, linear-only mode
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include benches/linear_only.spice

venv envsrc 0 0.45
renv envsrc env 50
cenv env 0 0.2p

* no DC load: in tracking the buck carries it, so the linear stage sits at its idle point
xlinear vdd 0 env out out ib_la ib_hold cal sense sref linear_stage

* the buck's ripple frequency, injected as a current into out
iprobe 0 out dc 0 ac 1

.control
set num_threads=1
let step = 0
foreach level 0p4 0p9 1p4
  let level_env = 0.2 + 0.25 * step
  alter venv dc = $&level_env
  let step = step + 1

  * sense gain from 1 mA sourced and 1 mA sunk, well inside Iq
  alter iprobe dc = -1m
  op
  let sense_diff = v(sense) - v(sref)
  set sense_source = "$&sense_diff"
  alter iprobe dc = 1m
  op
  let sense_diff = v(sense) - v(sref)
  set sense_sink = "$&sense_diff"
  alter iprobe dc = 0
  let sense_gain = ($sense_source - $sense_sink) / 2 * 1000
  echo "sense_gain_mv_per_ma_out$level = $&sense_gain"

  op
  set out_dc = "$&v(out)"
  let sense_zero = (v(sense) - v(sref)) * 1000
  echo "sense_offset_mv_out$level = $&sense_zero"
  * device names need signoff sim --schematic; the model bench sets no_device_names
  if $?no_device_names
  else
    set gm_p = "$&@m.xlinear.xamp.xmpo.msky130_fd_pr__pfet_01v8[gm]"
    set gm_n = "$&@m.xlinear.xamp.xmno.msky130_fd_pr__nfet_01v8[gm]"
    set i_p = "$&@m.xlinear.xamp.xmpo.msky130_fd_pr__pfet_01v8[id]"
    set i_n = "$&@m.xlinear.xamp.xmno.msky130_fd_pr__nfet_01v8[id]"
  end
  ac dec 20 1meg 1g
  let z_real = real(v(out))
  let z_imag = imag(v(out))
  set wr_singlescale
  set wr_vecnames
  option numdgt=9
  wrdata zout_out$level z_real z_imag
  ac lin 1 16meg 16meg
  let z = mag(v(out))
  let l_eq = z / (2 * pi * 16e6) * 1e9
  let sense_ac = mag(v(sense) - v(sref))
  echo "sense_gain_16mhz_mv_per_ma_out$level = $&sense_ac"
  echo "out_v_out$level = $out_dc"
  echo "l_eq_nh_out$level = $&l_eq"
  if $?no_device_names
  else
    * the nmos takes part only through the coupling capacitor
    let coupling = mag(v(xlinear.gn) / v(xlinear.gp))
    let gm2 = ($gm_p + $gm_n * coupling) * 1e3
    let iq_p = 1e3 * abs($i_p)
    let iq_n = 1e3 * $i_n
    echo "gm2_ms_out$level = $&gm2"
    echo "coupling_out$level = $&coupling"
    echo "iq_p_ma_out$level = $&iq_p"
    echo "iq_n_ma_out$level = $&iq_n"
  end
end
.endc
.end
