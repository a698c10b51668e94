newtrak sine: calibration at 0.45 V, then a 1 MHz sine from 0.4 to 1.4 V out
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include spice/newtrak.spice
.include benches/power_up.spice

* envelope held at 0.45 V until after ready, then the sine
venv envsrc 0 sin(0.45 0.25 1meg 18u)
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
save v(env) v(out) v(vdd) i(vsupply) i(vload) v(ready)
tran 0.2n 22u 0 1n uic
* a failed meas leaves no vector, so each guarded one starts at a failing value
let ready_us = 1
meas tran ready_us when v(ready)=0.9 rise=1
if ready_us > 17.9u
  echo "sine: ready after the sine started"
  quit 1
end
let isupply = -i(vsupply)
let iload = i(vload)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sine.dat v(env) v(out) v(vdd) isupply iload
.endc
.end
