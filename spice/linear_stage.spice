.include linear_amplifier.spice
.include current_sense.spice

.subckt linear_stage vdd vss env out outs ib_la ib_hold cal sense sref
xamp vdd vss env out outs ib_la ib_hold gp gn linear_amplifier
xsense vdd vss gp gn out cal sense sref current_sense

* estimated wire loads: the replicas sit beside the output fingers, so gp and gn run the width of the stage
cwire_gp gp vss 20f
cwire_gn gn vss 20f
.ends linear_stage
