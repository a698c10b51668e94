newtrak noise: linear-only mode at out 0.9 V, output noise to 10 MHz
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include benches/linear_only.spice

venv envsrc 0 dc 0.45 ac 1
renv envsrc env 50
cenv env 0 0.2p

xlinear vdd 0 env out out ib_la ib_hold cal sense sref linear_stage
rpa out 0 50

.control
set num_threads=1
noise v(out) venv dec 20 1k 10meg
setplot noise2
let noise_uv = onoise_total * 1e6
echo "out_noise_uv = $&noise_uv"
let input_noise_uv = inoise_total * 1e6
echo "input_noise_uv = $&input_noise_uv"
.endc
.end
