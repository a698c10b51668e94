newtrak idle: supply current after calibration, switching off, 24 pF only
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include spice/newtrak.spice
.include benches/power_up.spice

venv envsrc 0 0.45
renv envsrc env 50
cenv env 0 0.2p

vbuck buck_en 0 0

xdut vdd 0 vdd 0 env out lx en clk buck_en ready newtrak

linductor lx lxr 2.2u
rinductor lxr out 6.9
cpa out 0 24p

.control
set num_threads=1
option klu
save v(ready) i(vsupply)
tran 1n 20u 0 5n uic
* a failed meas leaves no vector, so each guarded one starts at a failing value
let ready_at = 1
meas tran ready_at when v(ready)=0.9 rise=1
if ready_at > 18u
  echo "idle: not ready before the window"
  quit 1
end
* whole clock cycles after ready, so the logic's edges are averaged in
let isupply = -1
meas tran isupply avg i(vsupply) from=18u to=20u
let iq = -isupply * 1e3
echo "iq_ma = $&iq"

* with en still low the output devices are parked off
let ioff = -1
meas tran ioff avg i(vsupply) from=1.2u to=1.5u
let ioff_ua = -ioff * 1e6
echo "i_before_enable_ua = $&ioff_ua"
.endc
.end
