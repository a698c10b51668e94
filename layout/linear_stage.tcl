source [file join [file dirname [info script]] rows.tcl]

# transistors: name type total_w l fingers drain gate source (as in the netlists)
set mos_table {
  xmpb   pfet_01v8_lvt   4   0.5  1  ib_la  ib_la  vdd
  xmpn   pfet_01v8_lvt   4   0.5  1  nbias  ib_la  vdd
  xmnb   nfet_01v8       2   0.5  1  nbias  nbias  vss
  xmpf   pfet_01v8_lvt   4   0.5  1  nfold  ib_la  vdd
  xmnf   nfet_01v8       4   0.5  1  nfold  nfold  vss
  xmpvcn pfet_01v8_lvt   4   0.5  1  vcn    ib_la  vdd
  xmnvcn nfet_01v8       1   0.9  1  vcn    vcn    vss
  xmnvcp nfet_01v8       2   0.5  1  vcp    nbias  vss
  xmpvcp pfet_01v8_lvt   4   0.75 1  vcp    vcp    vdd
  xmpt   pfet_01v8_lvt   160 0.5  40 tail   ib_la  vdd
  xmi1   pfet_01v8_lvt   320 0.35 32 fold2  env    tail
  xmi2   pfet_01v8_lvt   320 0.35 32 fold1  fb     tail
  xmn1   nfet_01v8       112 0.5  28 fold1  nfold  vss
  xmn2   nfet_01v8       112 0.5  28 fold2  nfold  vss
  xmnc1  nfet_01v8       40  0.3  8  m1     vcn    fold1
  xmnc2  nfet_01v8       40  0.3  8  gp     vcn    fold2
  xmp3   pfet_01v8_lvt   96  0.75 16 top1   m1     vdd
  xmp4   pfet_01v8_lvt   96  0.75 16 top2   m1     vdd
  xmpc3  pfet_01v8_lvt   96  0.5  16 m1     vcp    top1
  xmpc4  pfet_01v8_lvt   96  0.5  16 gp     vcp    top2
  xmhb   pfet_01v8_lvt   8   1    2  ib_hold ib_hold vdd
  xmhs   pfet_01v8_lvt   152 1    38 hd     ib_hold vdd
  xmh    nfet_01v8       16  0.15 4  hd     hold   vss
  xmst   pfet_01v8_lvt   1   0.5  1  st     ib_la  vdd
  xmsa   pfet_01v8_lvt   4   1    1  sa     hdh    st
  xmsb   pfet_01v8_lvt   4   1    1  so     outh   st
  xmsk1  nfet_01v8       6   4    1  sa     nfold  vss
  xmsk2  nfet_01v8       6   4    1  so     nfold  vss
  xmsc1  nfet_01v8       3   0.3  1  sm     vcn    sa
  xmsc2  nfet_01v8       3   0.3  1  hold   vcn    so
  xmsm1  pfet_01v8_lvt   2   2    1  sm     sm     vdd
  xmsm2  pfet_01v8_lvt   2   2    1  hold   sm     vdd
  xmok   pfet_01v8_lvt   32  1    8  ok     ib_hold vdd
  xmokn  nfet_01v8       0.42 8   1  ok     vdd    vss
  xmokp  pfet_01v8       0.84 0.15 1 okb    ok     vdd
  xmoki  nfet_01v8       0.42 0.15 1 okb    ok     vss
  xmparkp pfet_01v8      1   0.15 1  gp     ok     vdd
  xmparkn nfet_01v8      1   0.15 1  gn     okb    vss
  xmpo   pfet_01v8       450 0.15 90 out    gp     vdd
  xmno   nfet_01v8       120 0.15 30 out    gn     vss
  xmp    pfet_01v8       30  0.15 6  dp     gp     vdd
  xmn    nfet_01v8       8   0.15 2  dn     gn     vss
  xsp1   nfet_01v8       40  0.15 8  dp     calb   sense
  xsp2   pfet_01v8       80  0.15 16 dp     cal    sense
  xsn1   nfet_01v8       40  0.15 8  dn     calb   sense
  xsn2   pfet_01v8       80  0.15 16 dn     cal    sense
  xdp1   nfet_01v8       20  0.15 4  dp     cal    out
  xdp2   pfet_01v8       40  0.15 8  dp     calb   out
  xdn1   nfet_01v8       20  0.15 4  dn     cal    out
  xdn2   pfet_01v8       40  0.15 8  dn     calb   out
  xip    pfet_01v8       4   0.15 2  calb   cal    vdd
  xin    nfet_01v8       2   0.15 1  calb   cal    vss
  xmdc1  nfet_01v8       1664 2   104 vss    vdd    vss
  xmdc2  nfet_01v8       1664 2   104 vss    vdd    vss
  xmdc3  nfet_01v8       1664 2   104 vss    vdd    vss
  xmdc4  nfet_01v8       1664 2   104 vss    vdd    vss
}

# poly resistors: name width l segments top bottom
set res_table {
  xr1    1p41 17.6  2  outs  fb
  xr2    1p41 17.6  2  fb    vss
  xrzp   1p41 2.0   1  zp    out
  xrhold 0p35 148   8  gn    hold
  xrdh1  0p35 143.2 8  hd    hdh
  xrdh2  0p35 143.2 8  hdh   vss
  xrdo1  0p35 143.2 8  out   outh
  xrdo2  0p35 143.2 8  outh  vss
  xrs    5p73 1.74  1  sense out
  xrr    5p73 1.74  1  sref  out
}

# mim capacitors: name w l top bottom; sides over 30 um are split in half into four parallel units
set cap_table {
  xccab  31.6 31.6 gn   gp
  xccp   34   34   gp   zp
  xchold 35   35   hold vss
}

set ports {vdd vss env out outs ib_la ib_hold cal sense sref}
set wide_nets {vdd vss out}

read_tables

# floorplan, bottom row first
set rows {}
lappend rows [list caps cap {xccab xccp}]
lappend rows [list hold_cap cap {xchold}]

set chain {}
for {set i 1} {$i <= [lindex $res(xrhold) 2]} {incr i} { lappend chain [list xrhold $i] }
lappend rows [list res res [concat {{dummy xr1} {xr1 1} {xr2 1} {xr2 2} {xr1 2} {dummy xr1} {dummy xrzp} {xrzp 1} {dummy xrzp}} \
  {{dummy xrhold}} $chain {{dummy xrhold}} {{dummy xrs} {xrs 1} {xrr 1} {dummy xrs}}]]

lappend rows [list switch_n n vss [concat [rep [fingers xsp1] {xsp1 1}] [rep [fingers xsn1] {xsn1 1}] \
  [rep [fingers xdp1] {xdp1 1}] [rep [fingers xdn1] {xdn1 1}]]]

lappend rows [list fold n vss [concat {{dummy xmn1 1}} [abba xmn1 xmn2 6] \
  {{dummy xmn1 1} gap {dummy xmnc1 1}} [abba xmnc1 xmnc2 4] {{dummy xmnc1 1}}]]

lappend rows [list bias_n n vss {{xmnb 1} {xmnf 1} {xmnvcn 1} {xmnvcp 1} {xmokn 1} {xmoki 1} {xmparkn 1} {xin 1}}]

set half [expr {[fingers xmno] / 2}]
lappend rows [list out_n n vss [concat {{dummy xmno 1} {xmn 1}} [rep $half {xmno 1}] \
  [rep [fingers xmh] {xmh 1}] [rep $half {xmno 1}] {{xmn 1} {dummy xmno 1}}]]

set half [expr {[fingers xmpo] / 2}]
set third [expr {[fingers xmp] / 3}]
lappend rows [list out_p p vdd [concat {{dummy xmpo 1}} [rep $third {xmp 1}] [rep $half {xmpo 1}] \
  [rep $third {xmp 1}] [rep $half {xmpo 1}] [rep $third {xmp 1}] {{dummy xmpo 1}}]]

lappend rows [list switch_p p vdd [concat [rep [fingers xsp2] {xsp2 1}] [rep [fingers xsn2] {xsn2 1}] \
  [rep [fingers xdp2] {xdp2 1}] [rep [fingers xdn2] {xdn2 1}]]]

lappend rows [list mirror_p p vdd [concat {{dummy xmp3 1}} [abba xmp3 xmp4 2] {{dummy xmp3 1} gap {dummy xmpc3 1}} \
  [abba xmpc3 xmpc4 2] {{dummy xmpc3 1} gap {xmokp 1} {xmparkp 1}} [rep [fingers xip] {xip 1}]]]

lappend rows [list bias_p p vdd [concat {{dummy xmpb 1} {xmpb 1} {xmpn 1} {xmpf 1} {xmpvcn 1}} \
  [units_of xmpt 4] {{dummy xmpt 1} gap {xmpvcp 1} gap {dummy xmhs 1}} \
  [units_of xmhb 1] [units_of xmhs 5] [units_of xmok 1] {{dummy xmhs 1}}]]

# hold servo dividers, the hd and out sides interleaved segment by segment in chain order
set segments {{dummy xrdh1}}
foreach name {xrdh1 xrdh2} {
  for {set i 1} {$i <= [lindex $res($name) 2]} {incr i} {
    lappend segments [list $name $i] [list [string map {xrdh xrdo} $name] $i]
  }
}
lappend segments {dummy xrdh1}
lappend rows [list dividers res $segments]
set packed_rows {dividers}

# hold servo, its pair in a well of its own tied to the tail
lappend rows [list servo_pair p st {{dummy xmsa 1} {xmsa 1} {xmsb 1} {dummy xmsa 1}}]
lappend rows [list servo_n n vss {{dummy xmsk1 1} {xmsk1 1} {xmsk2 1} {dummy xmsk1 1} gap \
  {dummy xmsc1 1} {xmsc1 1} {xmsc2 1} {dummy xmsc1 1}}]
lappend rows [list servo_p p vdd {{dummy xmsm1 1} {xmsm1 1} {xmsm2 1} {dummy xmsm1 1} gap {xmst 1}}]

# input pair, common centroid over two rows sharing the tail well
set a [units_of xmi1 4]
set b [units_of xmi2 4]
lappend rows [list pair_lower p tail [list {dummy xmi1 1} [lindex $a 0] [lindex $b 0] [lindex $b 1] [lindex $a 1] {dummy xmi1 1}]]
lappend rows [list pair_upper p tail [list {dummy xmi1 1} [lindex $b 2] [lindex $a 2] [lindex $a 3] [lindex $b 3] {dummy xmi1 1}]]

# supply decoupling across the top edge, a row of 13 units of 8 fingers for each device
set decap {}
foreach name {xmdc1 xmdc2 xmdc3 xmdc4} { lappend decap [rep 13 [list $name 8]] }
lappend rows [list decap decap $decap]

# The servo's inner nets run on trunks over its own rows, this far from the rows' start. Drawn at
# the far end of the bias rows with trunks at the left edge, their wiring took 5 to 7 degrees more
# of the servo's phase margin.
set inner_trunks {hdh 2.0 outh 3.6 st 5.2 sa 6.8 so 8.4 sm 10.0}

start_cell linear_stage
draw_rows

# one well under both halves of the input pair
lassign $row_box(pair_lower) w0
lassign $row_box(pair_upper) w1 w2 w3
rect nwell [expr {$x_start - 2.0}] $w0 $w3 $w2

write_cell linear_stage
