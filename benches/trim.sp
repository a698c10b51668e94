newtrak trim: the search, then a slow sweep of linear-stage current at the chosen and at mid-scale code
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include spice/calibration_logic.spice
.include benches/power_up.spice

.param untrimmed=0

venv envsrc 0 0.45
renv envsrc env 50
cenv env 0 0.2p

vbuck buck_en 0 0

xlinear vdd 0 env out out ib_la cal ib_sense sense sref linear_stage
xcomparator vdd 0 sense sref trim0 trim1 trim2 trim3 trim4 cal ib_comp cmp comparator
xpower vdd 0 cmp sw_en ib_drv lx out power_stage
xbias vdd 0 en ib_la ib_sense ib_comp ib_drv bias
xlogic vdd 0 clk en cmp buck_en code0 code1 code2 code3 code4 cal sw_en ready calibration_logic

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

linductor lx lxr 2.2u
rinductor lxr out 6.9
cpa out 0 24p

* linear-stage current drawn from out: -8 to +8 mA and back at 1 mA/us
iload out 0 pwl(0 -8m 18u -8m 34u 8m 50u -8m)

.control
set num_threads=1
save v(cmp) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

tran 1n 50u 0 5n uic
meas tran ready_at when v(ready)=0.9 rise=1
if ready_at > 17.9u
  echo "trim: search not done before the sweep"
  quit 1
end
let codev = (v(trim4)*16+v(trim3)*8+v(trim2)*4+v(trim1)*2+v(trim0))/v(ready)
meas tran code find codev at=17.9u
meas tran up_at when v(cmp)=0.9 rise=1 td=18u
meas tran down_at when v(cmp)=0.9 fall=1 td=34u
let trimmed = 0.5 * ((-8 + (up_at - 18u) * 1e6) + (8 - (down_at - 34u) * 1e6))
let dc = abs(trimmed)
set trimmed_text = "$&trimmed"
set dc_text = "$&dc"
set code_text = "$&code"

alterparam untrimmed=1
reset
tran 1n 50u 0 5n uic
meas tran mid_up_at when v(cmp)=0.9 rise=1 td=18u
meas tran mid_down_at when v(cmp)=0.9 fall=1 td=34u
let untrimmed_centre = 0.5 * ((-8 + (mid_up_at - 18u) * 1e6) + (8 - (mid_down_at - 34u) * 1e6))

let before = abs(untrimmed_centre)
echo "dc_current_ma = $dc_text"
echo "untrimmed_ma = $&before"
echo "trim_code = $code_text"
echo "centre_trimmed_ma = $trimmed_text"
echo "centre_untrimmed_ma = $&untrimmed_centre"
.endc
.end
