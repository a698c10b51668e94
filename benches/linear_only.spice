* linear-only mode as the logic leaves it with buck_en low: bias on, replicas connected,
* switches off and the anti-ringing switch closed; the deck adds the linear stage and the load
.include build/kit/stdcells.spice

vsupply vdd 0 {vdd}

ven ensrc 0 {vdd}
xbuf_en ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vcal calsrc 0 0
xbuf_cal calsrc 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
vsw swsrc 0 0
xbuf_sw swsrc 0 0 vdd vdd sw_en sky130_fd_sc_hd__buf_2
vlow low 0 0
vhigh high 0 {vdd}

xcomparator vdd 0 sense sref low low low low high cal ib_comp cmp comparator
xpower vdd 0 cmp sw_en ib_drv lx out power_stage
xbias vdd 0 en ib_la ib_hold ib_comp ib_drv bias

linductor lx lxr 2.2u
rinductor lxr out 6.9
cpa out 0 24p
