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
xlinear vdd 0 env out out ib_la cal ib_sense sense sref linear_stage

* the buck's ripple frequency, injected as a current into out
iprobe 0 out dc 0 ac 1

.control
set num_threads=1
op
* idle output transconductance; device names need signoff sim --schematic
let gm2 = (@m.xlinear.xamp.xmpo.msky130_fd_pr__pfet_01v8[gm] + @m.xlinear.xamp.xmno.msky130_fd_pr__nfet_01v8[gm]) * 1e3
let iq = @m.xlinear.xamp.xmno.msky130_fd_pr__nfet_01v8[id] * 1e3
echo "gm2_ms = $&gm2"
echo "iq_out_ma = $&iq"
ac lin 1 16meg 16meg
let z = mag(v(out))
let l_eq = z / (2 * pi * 16e6) * 1e9
echo "z_16mhz_ohm = $&z"
echo "l_eq_nh = $&l_eq"
.endc
.end
