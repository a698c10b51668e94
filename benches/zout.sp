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
let vdd_level = 0
let sense_idle = vector(3) * 0
let sense_source = vector(3) * 0
let out_idle = vector(3) * 0
let out_source = vector(3) * 0
let sense_cal = 0
let out_cal = 0
let iq_p = vector(3) * 0
let iq_n = vector(3) * 0
let z_16mhz = vector(3) * 0
let gm2 = vector(3) * 0
let sense_ac = vector(3) * 0

* operating points
* only points sourcing current are used: with 1 mA forced into out the op converged to a
* false state (stage off, out near 2.3 V) that no transient reaches
* the bound clears the 10 to 15 mV that mismatch leaves on seeds, and the false state
* sits hundreds of mV off
let false_state_mv = 50
let step = 0
foreach level 0p4 0p9 1p4
  alter venv dc = 0.2 + 0.25 * step
  alter iprobe dc = -2m
  op
  let sense_source[step] = v(sense) - v(sref)
  let out_source[step] = v(out)
  let error_mv = 1000 * abs(v(out) - 2 * v(env))
  if error_mv > false_state_mv
    echo "zout: out $&v(out) V with 2 mA sourced at out$level, $&error_mv mV off 2 env"
    quit 1
  end

  alter iprobe dc = 0
  op
  let sense_idle[step] = v(sense) - v(sref)
  let out_idle[step] = v(out)
  let vdd_level = v(vdd)
  let error_mv = 1000 * abs(v(out) - 2 * v(env))
  if error_mv > false_state_mv
    echo "zout: out $&v(out) V idle at out$level, $&error_mv mV off 2 env"
    quit 1
  end
  * device names need signoff sim --schematic; the model bench sets no_device_names
  if $?no_device_names
  else
    let iq_p[step] = 1e3 * abs(@m.xlinear.xamp.xmpo.msky130_fd_pr__pfet_01v8[id])
    let iq_n[step] = 1e3 * @m.xlinear.xamp.xmno.msky130_fd_pr__nfet_01v8[id]
  end

  * sense with the replicas dumped, as the search sees it
  if step = 1
    alter vcal dc = vdd_level
    op
    let sense_cal = v(sense) - v(sref)
    let out_cal = v(out)
    let error_mv = 1000 * abs(v(out) - 2 * v(env))
    if error_mv > false_state_mv
      echo "zout: out $&v(out) V with cal high at out$level, $&error_mv mV off 2 env"
      quit 1
    end
    alter vcal dc = 0
  end

  ac dec 20 1meg 1g
  let z_real = real(v(out))
  let z_imag = imag(v(out))
  set wr_singlescale
  set wr_vecnames
  option numdgt=9
  wrdata zout_out$level z_real z_imag

  * with 1 A injected, what the 24 pF does not take is returned by the output devices and
  * their replicas, so gm2 = |1 - jwC v(out)| / |v(gp)|
  ac lin 1 16meg 16meg
  let z_16mhz[step] = mag(v(out))
  let returned = 1 - j(2 * pi * 16e6 * @cpa[capacitance]) * v(out)
  let gm2[step] = 1e3 * mag(returned) / mag(v(xlinear.gp))
  let sense_ac[step] = mag(v(sense) - v(sref))
  let step = step + 1
end

* figures
let step = 0
foreach level 0p4 0p9 1p4
  let gain = (sense_source[step] - sense_idle[step]) / 2 * 1000
  let gain_ac = sense_ac[step]
  let offset = 1000 * sense_idle[step]
  let l_eq = z_16mhz[step] / (2 * pi * 16e6) * 1e9
  let out_dc = out_idle[step]
  let out_dc_source = out_source[step]
  let gm2_level = gm2[step]
  echo "sense_gain_mv_per_ma_out$level = $&gain"
  echo "sense_gain_16mhz_mv_per_ma_out$level = $&gain_ac"
  echo "sense_offset_mv_out$level = $&offset"
  echo "out_v_out$level = $&out_dc"
  echo "out_v_source_out$level = $&out_dc_source"
  echo "l_eq_nh_out$level = $&l_eq"
  echo "gm2_ms_out$level = $&gm2_level"
  if $?no_device_names
  else
    let current_p = iq_p[step]
    let current_n = iq_n[step]
    echo "iq_p_ma_out$level = $&current_p"
    echo "iq_n_ma_out$level = $&current_n"
  end
  if step = 1
    let offset_cal = 1000 * sense_cal
    echo "sense_offset_cal_mv_out$level = $&offset_cal"
    echo "out_v_cal_out$level = $&out_cal"
  end
  let step = step + 1
end
.endc
.end
