newtrak hold: hold servo of the output nmos in linear-only mode, 24 pF only
.include spice/bias.spice
.include spice/linear_stage.spice
.include spice/comparator.spice
.include spice/power_stage.spice
.include benches/linear_only.spice

venv envsrc 0 0.45
renv envsrc env 50
cenv env 0 0.2p

xlinear vdd 0 env out out ib_la ib_hold cal sense sref linear_stage
.end
