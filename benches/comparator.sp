newtrak comparator: window, centre and delay on a 4 mV/ns ramp at three input levels, trim and supply
.include spice/comparator.spice
.include spice/bias.spice
.param code=16

* sense and sref around the common mode, each through the current sense source resistance
vcm out vss 0.9
vdiff sense_src out pwl(0 -50m 2n -50m 19.5n 5m 820n 44m 836n -5m 1636n -44m 1638n -50m 1640n -50m 1665n 50m 1675n 50m 1700n -50m)
voffset sense_in sense_src 0
rsense sense_in sense 175
rsref out sref 175

xc vcmp vss sense sref t0 t1 t2 t3 t4 cal ib_comp cmp comparator
ccmp cmp vss 30f
vt0 t0 vss {vdd*(floor(code/1)%2)}
vt1 t1 vss {vdd*(floor(code/2)%2)}
vt2 t2 vss {vdd*(floor(code/4)%2)}
vt3 t3 vss {vdd*(floor(code/8)%2)}
vt4 t4 vss {vdd*(floor(code/16)%2)}
vcal cal vss 0

xb vdd vss vdd vdd vdd ib_comp vdd bias
vd vdd vss {vdd}
vcc vcmp vdd 0
vs vss 0 0

.control
set num_threads=1
save v(sense_in) v(out) v(cmp) v(vdd) i(vcc)
let step = 0
let isupply_ma = 0
foreach level 0p4 0p9 1p4
  let cm = 0.4 + 0.5 * step
  alter vcm dc = $&cm
  let step = step + 1
  tran 0.1n 1700n
  let vd_mv = v(sense_in,out)*1000
  let vh = v(vdd)/2
  let vhigh = v(vdd)[0]
  set vhi = "$&vhigh"

  * edges on the 0.05 mV/ns stretches, about 1 mV beyond the static trip
  meas tran edge_up find vd_mv when v(cmp)=vh rise=1 from=19.5n to=820n
  meas tran edge_down find vd_mv when v(cmp)=vh fall=1 from=836n to=1636n

  * 4 mV/ns ramp through each edge
  meas tran t_in_up when vd_mv=edge_up rise=1 from=1640n
  meas tran t_out_up when v(cmp)=vh rise=1 from=1640n
  meas tran t_in_down when vd_mv=edge_down fall=1 from=1675n
  meas tran t_out_down when v(cmp)=vh fall=1 from=1675n
  meas tran icomp avg i(vcc) from=500n to=800n
  let window_mv = edge_up-edge_down
  let centre_mv = (edge_up+edge_down)/2
  let delay_up_ns = (t_out_up-t_in_up)*1e9
  let delay_down_ns = (t_out_down-t_in_down)*1e9
  if -icomp*1000 > isupply_ma
    let isupply_ma = -icomp*1000
  end
  echo "window_mv_cm$level = $&window_mv"
  echo "centre_mv_cm$level = $&centre_mv"
  echo "delay_up_ns_cm$level = $&delay_up_ns"
  echo "delay_down_ns_cm$level = $&delay_down_ns"

  * trip with cal high, where the search decides; the slow stretch is moved down to cross it
  alter vcal dc = $vhi
  alter voffset dc = -32m
  tran 0.1n 820n
  let vd_mv = v(sense_in,out)*1000
  let vh = v(vdd)/2
  meas tran cal_trip find vd_mv when v(cmp)=vh rise=1 from=19.5n to=820n
  echo "cal_centre_mv_cm$level = $&cal_trip"
  set centretext = "$&cal_trip"

  * trim ends at 0.9 V, code 0 and code 31
  if step = 2
    alter vt4 dc = 0
    alter voffset dc = -16m
    tran 0.1n 820n
    let vd_mv = v(sense_in,out)*1000
    let vh = v(vdd)/2
    meas tran trip_code0 find vd_mv when v(cmp)=vh rise=1 from=19.5n to=820n
    set codetext = "$&trip_code0"
    alter vt0 dc = $vhi
    alter vt1 dc = $vhi
    alter vt2 dc = $vhi
    alter vt3 dc = $vhi
    alter vt4 dc = $vhi
    alter voffset dc = -47m
    tran 0.1n 820n
    let vd_mv = v(sense_in,out)*1000
    let vh = v(vdd)/2
    meas tran trip_code31 find vd_mv when v(cmp)=vh rise=1 from=19.5n to=820n
    let trim_up_mv = $codetext - $centretext
    let trim_down_mv = $centretext - trip_code31
    let trim_step_mv = ($codetext - trip_code31)/31
    echo "trim_up_mv = $&trim_up_mv"
    echo "trim_down_mv = $&trim_down_mv"
    echo "trim_step_mv = $&trim_step_mv"
    alter vt0 dc = 0
    alter vt1 dc = 0
    alter vt2 dc = 0
    alter vt3 dc = 0
  end
  alter vcal dc = 0
  alter voffset dc = 0
end

echo "isupply_ma = $&isupply_ma"
.endc
.end
