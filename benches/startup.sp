newtrak bias start-up from a supply ramp, enable tied high
.include spice/bias.spice
.include build/kit/stdcells.spice
.param ramp_us=1

vsupply vdd 0 pwl(0 0 0.1u 0 {(0.1+ramp_us)*1e-6} {vdd})
vtie tie 0 {vdd}
rtie tie enin 1k
xbuf_en enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vend ramp_end 0 {0.1+ramp_us}

xbias vdd 0 en ib_la ib_hold ib_comp ib_drv bias

* the consumers' input diodes, with ammeters
vm_la vdd a_la 0
xd_la ib_la ib_la a_la vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_hold vdd a_hold 0
xd_hold ib_hold ib_hold a_hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_comp vdd a_comp 0
xd_comp ib_comp ib_comp a_comp vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_drv vdd a_drv 0
xd_drv ib_drv ib_drv a_drv vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
option method=gear
op
let ramp_end_us = v(ramp_end)
let stop = (ramp_end_us + 10) * 1e-6
tran 2n $&stop 0 20n
let ramp_end_us = v(ramp_end)[0]
let last = length(time) - 1
let current = i(vm_la)
let final = current[last]
* a bias that never started reads as not settled within the record
if final < 2e-6
  let settle_us = 10
else
  let band = abs(current - final) / final
  meas tran left_band when band=0.01 cross=last
  let settle_us = left_band * 1e6 - ramp_end_us
  if settle_us < 0
    let settle_us = 0
  end
end
let i_la_ua = final * 1e6
let i_drv_ua = i(vm_drv)[last] * 1e6
echo "settle_us = $&settle_us"
echo "i_la_ua = $&i_la_ua"
echo "i_drv_ua = $&i_drv_ua"
.endc
.end
