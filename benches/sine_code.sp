newtrak sine from mid-scale code: no calibration, then a 1 MHz sine from 0.4 to 1.4 V out
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include spice/newtrak.spice
.include benches/power_up.spice

* the logic's outputs held through kit buffers: code 16, cal low, switching from 3 us
vlow low 0 0
vhigh high 0 {vdd}
xbuf_t4 high 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf_t3 low 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf_t2 low 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf_t1 low 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf_t0 low 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_cal low 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
vsw swsrc 0 pwl(0 0 3u 0 3.001u {vdd})
xbuf_sw swsrc 0 0 vdd vdd sw_en sky130_fd_sc_hd__buf_2

venv envsrc 0 sin(0.45 0.25 1meg 4u)
renv envsrc env 50
cenv env 0 0.2p

xdut vdd 0 vdd 0 env out lx en cmp trim0 trim1 trim2 trim3 trim4 cal sw_en newtrak_analog

* off-chip inductor at Q = 20 near 10 MHz, and the PA
linductor lx lxr 2.2u
rinductor lxr out 6.9
vload out pa 0
rpa pa 0 50
cpa pa 0 24p

.control
set num_threads=1

* the default solver stays, because klu moves this deck's efficiency by 0.3 points
save v(env) v(out) v(vdd) i(vsupply) i(vload)
tran 0.2n 8u 0 1n uic
let isupply = -i(vsupply)
let iload = i(vload)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sine.dat v(env) v(out) v(vdd) isupply iload
.endc
.end
