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
let record_us = time[last] * 1e6 - ramp_end_us

* each output settles into 1 % of its final value, which must lie inside its bounds;
* one out of bounds or never started reads as not settled within the record
let settle_us = 0
let bounded = 1
foreach output la hold comp drv
  let current = i(vm_$output)
  let final = current[last]
  let final_ua = final * 1e6
  echo "i_ua_$output = $&final_ua"
  if final > 1e-6
    let band = abs(current - final) / final
    meas tran left_band when band=0.01 cross=last
    let output_us = left_band * 1e6 - ramp_end_us
    if output_us < 0
      let output_us = 0
    end
  else
    let output_us = record_us
  end
  echo "settle_us_$output = $&output_us"
  if output_us > settle_us
    let settle_us = output_us
  end
end

* bounds: the corners' spread of each output with about 30 % margin either way
let low_la = 5
let high_la = 20
let low_hold = 6
let high_hold = 18
let low_comp = 6
let high_comp = 16
let low_drv = 6
let high_drv = 16
foreach output la hold comp drv
  let final_ua = i(vm_$output)[last] * 1e6
  if final_ua < low_$output
    let bounded = 0
    echo "startup: $output below its bound"
  end
  if final_ua > high_$output
    let bounded = 0
    echo "startup: $output above its bound"
  end
end
if bounded = 0
  let settle_us = record_us
end
echo "settle_us = $&settle_us"
.endc
.end
