.include calibration_logic.spice

.subckt newtrak_analog vdd vss pvdd pvss env out lx en cmp trim0 trim1 trim2 trim3 trim4 cal sw_en
xlinear vdd vss env out out ib_la ib_hold cal sense sref linear_stage
xcomparator vdd vss sense sref trim0 trim1 trim2 trim3 trim4 cal ib_comp cmp comparator
xpower pvdd pvss cmp sw_en ib_drv lx out power_stage
xbias vdd vss en ib_la ib_hold ib_comp ib_drv bias

* estimated wire loads between the blocks
cwire_out out vss 150f
cwire_lx lx vss 100f
cwire_sense sense vss 15f
cwire_sref sref vss 15f
cwire_cmp cmp vss 10f
cwire_cal cal vss 10f
.ends newtrak_analog

.subckt newtrak vdd vss pvdd pvss env out lx en clk buck_en ready
xanalog vdd vss pvdd pvss env out lx en cmp trim0 trim1 trim2 trim3 trim4 cal sw_en newtrak_analog
xlogic vdd vss clk en cmp buck_en trim0 trim1 trim2 trim3 trim4 cal sw_en ready calibration_logic
.ends newtrak
