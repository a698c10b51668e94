newtrak tracking: calibration at 0.45 V, then env held at 0.2, 0.45 and 0.7 V with the buck running
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include spice/newtrak.spice
.include benches/power_up.spice

* envelope held at 0.45 V until after ready, then at 0.2, 0.45 and 0.7 V for 1.8 us each
venv envsrc 0 pwl(0 0.45 18u 0.45 18.02u 0.2 19.8u 0.2 19.82u 0.45 21.6u 0.45 21.62u 0.7)
renv envsrc env 50
cenv env 0 0.2p

vbuck buck_en 0 {vdd}

xdut vdd 0 vdd 0 env out lx en clk buck_en ready newtrak

* off-chip inductor at Q = 20 near 10 MHz, and the PA
linductor lx lxr 2.2u
rinductor lxr out 6.9
vload out pa 0
rpa pa 0 50
cpa pa 0 24p

.control
set num_threads=1
option klu
save v(env) v(vdd) i(vload) v(ready) i(linductor) v(lx)
tran 0.2n 23.4u 0 1n uic
* a failed meas leaves no vector, so each guarded one starts at a failing value
let ready_us = 1
meas tran ready_us when v(ready)=0.9 rise=1
if ready_us > 17.9u
  echo "tracking: ready after the holds started"
  quit 1
end
let iload = i(vload)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hold.dat v(env) iload i(linductor) v(lx) v(vdd)
.endc
.end
