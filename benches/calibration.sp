newtrak calibration: enable just after a clock edge, time to ready
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include spice/newtrak.spice
.include benches/power_up.spice

venv envsrc 0 0.45
renv envsrc env 50
cenv env 0 0.2p

vbuck buck_en 0 {vdd}

xdut vdd 0 vdd 0 env out lx en clk buck_en ready newtrak

linductor lx lxr 2.2u
rinductor lxr out 6.9
rpa out 0 50
cpa out 0 24p

.control
set num_threads=1
save v(en) v(ready) v(out)

* stop once ready is high, because the buck then starts and its switching would take most of
* the run; the record reaches past the 20 us limit in case ready comes late
stop when v(ready) > 1.2
tran 1n 22u 0 5n uic
* a failed meas leaves no vector, so each guarded one starts at a failing value
let en_at = 0
let ready_at = 1
meas tran en_at when v(en)=0.9 rise=1
meas tran ready_at when v(ready)=0.9 rise=1
let done = (ready_at - en_at) * 1e6
echo "done_us = $&done"
.endc
.end
