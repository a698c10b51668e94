newtrak trim: the search at 0.45 V, then the window's centre at out 0.4, 0.9 and 1.4 V, at the chosen and at mid-scale code
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include spice/calibration_logic.spice
.include benches/power_up.spice

.param untrimmed=0

* the mid-scale pass skips the search, so its levels start once the bias and the hold have settled
.param t0={untrimmed ? 5u : 18u}

* envelope: 0.45 V through the search, then the three levels, 2 us each
venv envsrc 0 pwl(0 0.45 {t0} 0.45 {t0+0.2u} 0.2 {t0+2u} 0.2 {t0+2.2u} 0.45 {t0+4u} 0.45 {t0+4.2u} 0.7)
renv envsrc env 50
cenv env 0 0.2p

vbuck buck_en 0 0

* the stage's output current is read at its pin
xlinear vdd 0 env outl out ib_la ib_hold cal sense sref linear_stage
vstage outl out 0
xcomparator vdd 0 sense sref trim0 trim1 trim2 trim3 trim4 cal ib_comp cmp comparator
xpower vdd 0 cmp sw_en ib_drv lx out power_stage
xbias vdd 0 en ib_la ib_hold ib_comp ib_drv bias
xlogic vdd 0 clk en cmp buck_en code0 code1 code2 code3 code4 cal_logic sw_en ready calibration_logic

* wire loads of the top cell
cwire_out out 0 150f
cwire_lx lx 0 100f
cwire_sense sense 0 15f
cwire_sref sref 0 15f
cwire_cmp cmp 0 10f
cwire_cal cal 0 10f

* trim from the search, or held at mid-scale (16) for the untrimmed figure
rcode0 code0 trim0 {untrimmed ? 1g : 1}
rcode1 code1 trim1 {untrimmed ? 1g : 1}
rcode2 code2 trim2 {untrimmed ? 1g : 1}
rcode3 code3 trim3 {untrimmed ? 1g : 1}
rcode4 code4 trim4 {untrimmed ? 1g : 1}
vlow low 0 0
vhigh high 0 {vdd}
rmid0 low trim0 {untrimmed ? 1 : 1g}
rmid1 low trim1 {untrimmed ? 1 : 1g}
rmid2 low trim2 {untrimmed ? 1 : 1g}
rmid3 low trim3 {untrimmed ? 1 : 1g}
rmid4 high trim4 {untrimmed ? 1 : 1g}

* cal from the logic, or held low through a kit buffer for the mid-scale pass
rcal_logic cal_logic cal {untrimmed ? 1g : 1}
xbuf_cal low 0 0 vdd vdd cal_low sky130_fd_sc_hd__buf_2
rcal_low cal_low cal {untrimmed ? 1 : 1g}

* idle power stage with its inductor, and the PA
linductor lx lxr 2.2u
rinductor lxr out 6.9
rpa out 0 50
cpa out 0 24p

* at each level a source carries the PA's current, so the stage idles, then a triangle of
* 100 mA/us, near the ripple's own slope, takes the stage to -8 mA (cmp low), +8 mA and -8 mA,
* past both edges at mid-scale code too; the sink beyond Iq lasts under 0.15 us at a time
iassist 0 out pwl(0 0 {t0} 0 {t0+0.2u} 8m {t0+1u} 8m {t0+1.08u} 16m {t0+1.24u} 0 {t0+1.4u} 16m {t0+1.48u} 8m
+ {t0+2u} 8m {t0+2.2u} 18m {t0+3u} 18m {t0+3.08u} 26m {t0+3.24u} 10m {t0+3.4u} 26m {t0+3.48u} 18m
+ {t0+4u} 18m {t0+4.2u} 28m {t0+5u} 28m {t0+5.08u} 36m {t0+5.24u} 20m {t0+5.4u} 36m {t0+5.48u} 28m {t0+6u} 28m)

* the levels are read where cmp crosses, so the truncation error must catch each edge: with the
* default charge tolerance a step of over 1 ns can take a whole edge and the figure moves by 0.1 mA
.option chgtol=1e-16

.control
set num_threads=1
save v(cmp) v(ready) v(out) i(vstage) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

* each pass ends 50 ns after its last window
tran 1n 23.45u 0 20n uic
* a failed meas leaves no vector, so each guarded one starts at a failing value
let ready_at = 1
meas tran ready_at when v(ready)=0.9 rise=1
if ready_at > 17.9u
  echo "trim: search not done before the levels"
  quit 1
end
let codev = (v(trim4)*16+v(trim3)*8+v(trim2)*4+v(trim1)*2+v(trim0))/v(ready)
let code = -1
meas tran code find codev at=17.9u
set code_text = "$&code"

let start = 18e-6
let w1a = start + 1.08e-6
let w1b = start + 1.24e-6
let w1c = start + 1.4e-6
let w2a = start + 3.08e-6
let w2b = start + 3.24e-6
let w2c = start + 3.4e-6
let w3a = start + 5.08e-6
let w3b = start + 5.24e-6
let w3c = start + 5.4e-6

* window edges at each level: cmp rises as the sourced current grows, falls as it drops;
* each edge is taken at its first crossing, because cmp may chatter as it trips
let up_0p4 = 1
let down_0p4 = 1
let up_0p9 = 1
let down_0p9 = 1
let up_1p4 = 1
let down_1p4 = 1
meas tran up_0p4 find i(vstage) when v(cmp)=0.9 rise=1 from=$&w1a to=$&w1b
meas tran down_0p4 find i(vstage) when v(cmp)=0.9 fall=1 from=$&w1b to=$&w1c
meas tran up_0p9 find i(vstage) when v(cmp)=0.9 rise=1 from=$&w2a to=$&w2b
meas tran down_0p9 find i(vstage) when v(cmp)=0.9 fall=1 from=$&w2b to=$&w2c
meas tran up_1p4 find i(vstage) when v(cmp)=0.9 rise=1 from=$&w3a to=$&w3b
meas tran down_1p4 find i(vstage) when v(cmp)=0.9 fall=1 from=$&w3b to=$&w3c
let centre_0p4 = 500 * (up_0p4 + down_0p4)
let centre_0p9 = 500 * (up_0p9 + down_0p9)
let centre_1p4 = 500 * (up_1p4 + down_1p4)
let window_0p9 = 1000 * (up_0p9 - down_0p9)
set trimmed_0p4 = "$&centre_0p4"
set trimmed_0p9 = "$&centre_0p9"
set trimmed_1p4 = "$&centre_1p4"
set window_text = "$&window_0p9"
let worst = abs(centre_0p4)
if abs(centre_0p9) gt worst
  let worst = abs(centre_0p9)
end
if abs(centre_1p4) gt worst
  let worst = abs(centre_1p4)
end
set worst_text = "$&worst"

echo "dc_current_ma = $worst_text"
echo "trim_code = $code_text"
echo "centre_ma_out0p4 = $trimmed_0p4"
echo "centre_ma_out0p9 = $trimmed_0p9"
echo "centre_ma_out1p4 = $trimmed_1p4"
echo "window_ma_out0p9 = $window_text"

* at mid-scale code an edge can lie beyond the triangle; a failed measure keeps the
* value set here, and the untrimmed figure is then left unprinted
alterparam untrimmed=1
reset
tran 1n 10.45u 0 20n uic
let start = 5e-6
let w1a = start + 1.08e-6
let w1b = start + 1.24e-6
let w1c = start + 1.4e-6
let w2a = start + 3.08e-6
let w2b = start + 3.24e-6
let w2c = start + 3.4e-6
let w3a = start + 5.08e-6
let w3b = start + 5.24e-6
let w3c = start + 5.4e-6
let missing = 1000
let mid_up_0p4 = missing
let mid_down_0p4 = missing
let mid_up_0p9 = missing
let mid_down_0p9 = missing
let mid_up_1p4 = missing
let mid_down_1p4 = missing
meas tran mid_up_0p4 find i(vstage) when v(cmp)=0.9 rise=1 from=$&w1a to=$&w1b
meas tran mid_down_0p4 find i(vstage) when v(cmp)=0.9 fall=1 from=$&w1b to=$&w1c
meas tran mid_up_0p9 find i(vstage) when v(cmp)=0.9 rise=1 from=$&w2a to=$&w2b
meas tran mid_down_0p9 find i(vstage) when v(cmp)=0.9 fall=1 from=$&w2b to=$&w2c
meas tran mid_up_1p4 find i(vstage) when v(cmp)=0.9 rise=1 from=$&w3a to=$&w3b
meas tran mid_down_1p4 find i(vstage) when v(cmp)=0.9 fall=1 from=$&w3b to=$&w3c
let found = (mid_up_0p4 lt missing) and (mid_down_0p4 lt missing) and (mid_up_0p9 lt missing)
let found = found and (mid_down_0p9 lt missing) and (mid_up_1p4 lt missing) and (mid_down_1p4 lt missing)
if found
  let mid_0p4 = 500 * (mid_up_0p4 + mid_down_0p4)
  let mid_0p9 = 500 * (mid_up_0p9 + mid_down_0p9)
  let mid_1p4 = 500 * (mid_up_1p4 + mid_down_1p4)
  let mid_worst = abs(mid_0p4)
  if abs(mid_0p9) gt mid_worst
    let mid_worst = abs(mid_0p9)
  end
  if abs(mid_1p4) gt mid_worst
    let mid_worst = abs(mid_1p4)
  end
  echo "untrimmed_ma = $&mid_worst"
  echo "untrimmed_centre_ma_out0p4 = $&mid_0p4"
  echo "untrimmed_centre_ma_out0p9 = $&mid_0p9"
  echo "untrimmed_centre_ma_out1p4 = $&mid_1p4"
else
  echo "trim: an edge at mid-scale code lies beyond the triangle, no untrimmed figure"
end
.endc
.end
