.include linear_amplifier.spice
.include current_sense.spice

.subckt linear_stage vdd vss env out outs ib_la ib_hold cal sense sref
xamp vdd vss env out outs ib_la ib_hold gp gn linear_amplifier
xsense vdd vss gp gn out cal sense sref current_sense
.ends linear_stage
