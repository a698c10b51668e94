source [file join [file dirname [info script]] rows.tcl]

# transistors: name type total_w l fingers drain gate source (as in the netlist, m copies as fingers)
set mos_table {
  xpb    pfet_01v8       20   4    20 ib_comp ib_comp vdd
  xpn    pfet_01v8       5    4    5  nb     ib_comp vdd
  xpc    pfet_01v8       4    4    4  vcas   ib_comp vdd
  xf16   pfet_01v8       16   4    16 sf     ib_comp vdd
  xb0    pfet_01v8       1    4    1  s0     ib_comp vdd
  xb1    pfet_01v8       2    4    2  s1     ib_comp vdd
  xb2    pfet_01v8       4    4    4  s2     ib_comp vdd
  xb3    pfet_01v8       8    4    8  s3     ib_comp vdd
  xb4    pfet_01v8       16   4    16 s4     ib_comp vdd
  xh     pfet_01v8       10   4    10 sh     ib_comp vdd
  xpt    pfet_01v8       56   1    14 ptail  ib_comp vdd
  xnb    nfet_01v8       1    2    1  nb     nb     vss
  xnc    nfet_01v8       0.5  8    1  vcas   vcas   vss
  xsf    nfet_01v8       1    0.15 1  sf     vdd    tn
  xs0    nfet_01v8       1    0.15 1  s0     trim0  tp
  xs1    nfet_01v8       1    0.15 1  s1     trim1  tp
  xs2    nfet_01v8       1    0.15 1  s2     trim2  tp
  xs3    nfet_01v8       1    0.15 1  s3     trim3  tp
  xs4    nfet_01v8       1    0.15 1  s4     trim4  tp
  xhp    nfet_01v8       1    0.15 1  sh     hsp    tp
  xhn    nfet_01v8       1    0.15 1  sh     hsn    tn
  xhd    nfet_01v8       1    0.15 1  sh     cal    vss
  xm3    pfet_01v8_lvt   48   1    12 fa     inn    ptail
  xm4    pfet_01v8_lvt   48   1    12 fb     inp    ptail
  xsk3   nfet_01v8       32   2    4  fa     nb     vss
  xsk4   nfet_01v8       32   2    4  fb     nb     vss
  xk3    nfet_01v8       8    0.5  2  ca     vcas   fa
  xk4    nfet_01v8       8    0.5  2  o1     vcas   fb
  xl3    pfet_01v8_lvt   8    0.5  2  ca     ca     vdd
  xl4    pfet_01v8_lvt   8    0.5  2  o1     ca     vdd
  xq     pfet_01v8_lvt   2.1  0.35 1  o2     o1     vdd
  xq3    pfet_01v8_lvt   2.1  0.35 1  d2     ca     vdd
  xd2    nfet_01v8       1.5  0.5  1  d2     d2     vss
  xq2    nfet_01v8       1.54 0.5  1  o2     d2     vss
  xi1p   pfet_01v8       1    0.15 1  x1     o2     vdd
  xi1n   nfet_01v8       0.5  0.15 1  x1     o2     vss
  xi2p   pfet_01v8       2    0.15 1  x2     x1     vdd
  xi2n   nfet_01v8       1    0.15 1  x2     x1     vss
  xi3p   pfet_01v8       4    0.15 2  x3     x2     vdd
  xi3n   nfet_01v8       2    0.15 1  x3     x2     vss
  xi4p   pfet_01v8       12   0.15 4  cmp    x3     vdd
  xi4n   nfet_01v8       6    0.15 2  cmp    x3     vss
  xnp1   pfet_01v8       2    0.15 1  hsp_a  x1     vdd
  xnp2   pfet_01v8       2    0.15 1  hsp    cal    hsp_a
  xnn1   nfet_01v8       0.5  0.15 1  hsp    x1     vss
  xnn2   nfet_01v8       0.5  0.15 1  hsp    cal    vss
  xmp1   pfet_01v8       2    0.15 1  hsn_a  x2     vdd
  xmp2   pfet_01v8       2    0.15 1  hsn    cal    hsn_a
  xmn1   nfet_01v8       0.5  0.15 1  hsn    x2     vss
  xmn2   nfet_01v8       0.5  0.15 1  hsn    cal    vss
}

# poly resistors: name width l segments top bottom; every segment is one 6.1 kohm unit
set res_table {
  xra1   2p85 157.23 3  sense  da
  xrb1a  2p85 52.41 1  inp    da
  xrb1b  2p85 52.41 1  inp    da
  xra2   2p85 157.23 3  inp    tp
  xrb2a  2p85 52.41 1  vss    tp
  xrb2b  2p85 52.41 1  vss    tp
  xra3   2p85 157.23 3  sref   db
  xrb3a  2p85 52.41 1  inn    db
  xrb3b  2p85 52.41 1  inn    db
  xra4   2p85 157.23 3  inn    tn
  xrb4a  2p85 52.41 1  vss    tn
  xrb4b  2p85 52.41 1  vss    tn
}

# mim capacitors: name w l top bottom
set cap_table {
  xc1    13   13   inp   sense
  xc3    13   13   inn   sref
}

# unit sources, bottom row first; point symmetric about xb0 in the middle
set unit_key {P xpb N xpn C xpc F xf16 0 xb0 1 xb1 2 xb2 3 xb3 4 xb4 H xh}
set unit_map {
  {4 3 H P F N 4 P F P F P H 2 C 4 F 4 3 P F 4 P 3 N 4 P F H}
  {P F C 2 4 P 1 F 4 3 H P H N 0 d H P H 3 4 F 1 P 4 2 C F P}
  {H F P 4 N 3 P 4 F P 3 4 F 4 C 2 H P F P F P 4 N F P H 3 4}
}

set ports {vdd vss sense sref trim0 trim1 trim2 trim3 trim4 cal ib_comp cmp}
set wide_nets {}

read_tables

# unit centroids; xpn's fifth unit faces the dummy beside xb0, so it alone sits 0.2 units off
set cols [llength [lindex $unit_map 0]]
set r 0
foreach line $unit_map {
  set c 0
  foreach key $line {
    lappend place($key) [list [expr {$c - ($cols - 1) / 2.0}] [expr {$r - ([llength $unit_map] - 1) / 2.0}]]
    incr c
  }
  incr r
}
foreach {key name} $unit_key {
  set sx 0.0; set sy 0.0
  foreach p $place($key) { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
  if {$name ne "xpn" && (abs($sx) > 1e-9 || abs($sy) > 1e-9)} { error "$name: units off the array's centre" }
}

# floorplan, bottom row first; the fast path from the pair to cmp takes adjacent rows
set rows {}
set i 0
foreach line $unit_map {
  set items {{dummy xpb 1}}
  foreach key $line {
    if {$key eq "d"} { lappend items {dummy xpb 1}; continue }
    lappend items [list [dict get $unit_key $key] 1]
  }
  lappend items {dummy xpb 1}
  lappend rows [list units_[incr i] p vdd $items]
}

lappend rows [list switch_n n vss {{xsf 1} {xs0 1} {xs1 1} {xs2 1} {xs3 1} {xs4 1} {xhp 1} {xhn 1} {xhd 1}}]

# the sense and sref dividers interleaved segment by segment, in chain order
set chain {}
foreach name {xra1 xrb1a xrb1b xra2 xrb2a xrb2b} {
  for {set i 1} {$i <= [lindex $res($name) 2]} {incr i} { lappend chain [list $name $i] }
}
set segments {{dummy xra1}}
foreach item $chain {
  lassign $item name i
  lappend segments $item [list [string map {xra1 xra3 xrb1 xrb3 xra2 xra4 xrb2 xrb4} $name] $i]
}
lappend segments {dummy xra1}
lappend rows [list dividers res $segments]

lappend rows [list caps cap {xc1 xc3}]

lappend rows [list tail_p p vdd [concat {{dummy xpt 1}} [units_of xpt 2] {{dummy xpt 1}}]]

# input pair, common centroid over two rows sharing the tail well
set a [units_of xm3 4]
set b [units_of xm4 4]
lappend rows [list pair_lower p ptail [list {dummy xm3 1} [lindex $a 0] [lindex $b 0] [lindex $b 1] [lindex $a 1] {dummy xm3 1}]]
lappend rows [list pair_upper p ptail [list {dummy xm3 1} [lindex $b 2] [lindex $a 2] [lindex $a 3] [lindex $b 3] {dummy xm3 1}]]

lappend rows [list sink_n n vss [concat {{dummy xsk3 1}} [abba xsk3 xsk4 4] {{dummy xsk3 1} {xnb 1}}]]

lappend rows [list cascode_n n vss [concat {{dummy xk3 1}} [abba xk3 xk4 2] {{dummy xk3 1}}]]

lappend rows [list load_p p vdd [concat {{dummy xl3 1}} [abba xl3 xl4 2] {{dummy xl3 1} {xq 1} {xq3 1} {xi1p 1}}]]

# xnc and xi1n first, so that xq2 and xd2 sit below xq and xq3
lappend rows [list stage_n n vss {{xnc 1} {xi1n 1} {xq2 1} {xd2 1}}]

lappend rows [list buffer_n n vss [concat {{xi2n 1} {xi3n 1}} [rep 2 {xi4n 1}] {gap {xnn1 1} {xnn2 1} {xmn1 1} {xmn2 1}}]]

lappend rows [list buffer_p p vdd [concat {{xi2p 1}} [rep 2 {xi3p 1}] [rep 4 {xi4p 1}] {gap {xnp1 1} {xnp2 1} {xmp1 1} {xmp2 1}}]]

# The fast nets run on trunks over their own rows, this far from the rows' start, beside their
# devices, and the others of the signal path lie nearest the rows. Every fF on o1 or o2 costs
# 0.06 to 0.1 ns of delay, and trunks at the left edge put 11 to 22 fF on each.
set inner_trunks {ca 2.7 o1 6.9 o2 11.6 d2 13.3 x1 15.2 x2 1.0 x3 3.5}
set near_nets {fa fb inp inn x3 x2 x1 d2 ca o2 o1}

start_cell comparator
draw_rows

# one well under both halves of the input pair
lassign $row_box(pair_lower) w0
lassign $row_box(pair_upper) w1 w2 w3
rect nwell [expr {$x_start - 2.0}] $w0 $w3 $w2

write_cell comparator
