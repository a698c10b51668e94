source [file join [file dirname [info script]] rows.tcl]

# transistors: name type total_w l fingers drain gate source (as in the netlists)
set mos_table {
  xinvp  pfet_01v8      0.42 0.15 1  enb     en   vdd
  xoffp  pfet_01v8      0.42 0.15 1  gp      en   vdd
  xoffq  pfet_01v8      0.42 0.15 1  gq      en   vdd
  xstp   pfet_01v8      0.42 20   1  st      enb  vdd
  xinvn  nfet_01v8      0.42 0.15 1  enb     en   vss
  xoffn  nfet_01v8      0.42 0.15 1  gn      enb  vss
  xoffd  nfet_01v8      0.42 0.15 1  d1      enb  vss
  xoffb  nfet_01v8      0.42 0.15 1  nb      enb  vss
  xstd   nfet_01v8      0.42 0.15 1  st      enb  vss
  xkickp nfet_01v8      0.42 1    1  gp      st   vss
  xkickq nfet_01v8      0.42 1    1  gq      st   vss
  xstn   nfet_01v8      20   2    1  st      gn   sm
  xstv   nfet_01v8      20   2    1  sm      g    vss
  xm1    nfet_01v8      20   2    1  gn      gn   vss
  xm2    nfet_01v8      160  2    8  gp      gn   s
  xp1    pfet_01v8_lvt  16   2    1  gn      gp   vdd
  xp2    pfet_01v8_lvt  16   2    1  gp      gp   vdd
  xv1    nfet_01v8      20   2    1  d1      g    vss
  xv2    nfet_01v8      20   2    1  gq      d1   g
  xq1    pfet_01v8_lvt  16   2    1  d1      gq   vdd
  xq2    pfet_01v8_lvt  16   2    1  gq      gq   vdd
  xp3    pfet_01v8_lvt  16   2    1  nb      gp   vdd
  xq3    pfet_01v8_lvt  16   2    1  nb      gq   vdd
  xnb    nfet_01v8      16   2    8  nb      nb   vss
  xo1    nfet_01v8      16   2    8  ib_la   nc   vss
  xp4    pfet_01v8_lvt  64   2    4  nc      gp   vdd
  xnc    nfet_01v8      16   2    8  nc      nc   vss
  xo2    nfet_01v8      18   2    9  ib_hold nb   vss
  xo3    nfet_01v8      16   2    8  ib_comp nb   vss
  xo4    nfet_01v8      16   2    8  ib_drv  nb   vss
}

# poly resistors: name width l segments top bottom
set res_table {
  xr     1p41 134.68 4  s  vss
  xr3    1p41 344.0  10 g  vss
}

# mim capacitors: name w l top bottom
set cap_table {
  xcd    16 16 d1 vss
}

set ports {vdd vss en ib_la ib_hold ib_comp ib_drv}
set wide_nets {}

read_tables

# floorplan, bottom row first
set rows {}
lappend rows [list caps cap {xcd}]

foreach name {xr xr3} {
  set chain($name) {}
  for {set i 1} {$i <= [lindex $res($name) 2]} {incr i} { lappend chain($name) [list $name $i] }
}
lappend rows [list res res [concat {{dummy xr}} $chain(xr) {{dummy xr} {dummy xr3}} $chain(xr3) {{dummy xr3}}]]

# constant-gm pair, 3 x 3 common centroid with xm1 in the middle
# nb mirror beside it, 3 x 11 and point-symmetric about its middle xo2 finger
# The upper row carries two switches on gn and gp, so that it has the middle row's bars and
# the three rows keep one pitch.
set lower [list {xo2 1} {xnb 1} {xo3 1} {xo4 1} {xo2 1} {xnb 1} {xo3 1} {xo4 1} {xo2 1} {xnb 1} {xo3 1}]
set middle [list {xo4 1} {xo2 1} {xnb 1} {xo3 1} {xo4 1} {xo2 1} {xo4 1} {xo3 1} {xnb 1} {xo2 1} {xo4 1}]
set outer {{dummy xm2 1} {xm2 1} {xm2 1} {xm2 1} {dummy xm2 1}}
set ends {{dummy xnb 1}}
lappend rows [list pair_lower n vss [concat $outer gap $ends $lower $ends]]
lappend rows [list pair_middle n vss [concat {{dummy xm2 1} {xm2 1} {xm1 1} {xm2 1} {dummy xm2 1}} gap $ends $middle $ends]]
lappend rows [list pair_upper n vss [concat $outer gap $ends [lreverse $lower] $ends gap {{xoffn 1} {xkickp 1}}]]

lappend rows [list threshold_n n vss [concat {{dummy xv1 1} {xv1 1} {xstv 1} {xv2 1} {xstn 1} {dummy xv1 1} gap} \
  {{dummy xnc 1}} [abba xnc xo1 8] {{dummy xnc 1} gap {xinvn 1} {xoffd 1} {xoffb 1} {xstd 1} {xkickq 1}}]]

# pmos mirrors: xp4's four units centred on the diode xp2, xq1 and xq3 either side of xq2
lappend rows [list mirror_p p vdd {{dummy xp2 1} {xp4 1} {xp1 1} {xp4 1} {xp2 1} {xp4 1} {xp3 1} {xp4 1} {dummy xp2 1} \
  gap {dummy xq2 1} {xq1 1} {xq2 1} {xq3 1} {dummy xq2 1} gap {xinvp 1} {xoffp 1} {xoffq 1} {xstp 1}}]

start_cell bias
draw_rows
write_cell bias
