set grid 0.005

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
  xmhs   pfet_01v8_lvt   168 1    42 hd     ib_hold vdd
  xmh    nfet_01v8       16  0.15 4  hd     hold   vss
  xmfo   nfet_01v8       4   0.5  1  vdd    out    sf
  xmfk   nfet_01v8       2   0.5  1  sf     nbias  vss
  xmc    pfet_01v8       40  0.15 8  hold   sf     hd
  xmhk   nfet_01v8       2   0.5  1  hold   nbias  vss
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
}

# poly resistors: name width l segments top bottom
set res_table {
  xr1    1p41 17.6  2  outs  fb
  xr2    1p41 17.6  2  fb    vss
  xrzp   1p41 2.0   1  zp    out
  xrhold 0p35 148   8  gn    hold
  xrs    5p73 1.74  1  sense out
  xrr    5p73 1.74  1  sref  out
}

# mim capacitors: name w l top bottom; sides over 30 um are split in half into four parallel units
set cap_table {
  xccab  31.6 31.6 gn   gp
  xccp   34   34   gp   zp
  xchold 20   20   hold vss
}

set ports {vdd vss env out outs ib_la ib_hold cal sense sref}
set wide_nets {vdd vss out}

foreach {name type w l nf d g s} $mos_table {
  set mos($name) [list $type [expr {double($w) / $nf}] $l $nf $d $g $s]
  set drawn($name) 0
}
foreach {name wname l segments top bottom} $res_table {
  set res($name) [list $wname [expr {double($l) / $segments}] $segments $top $bottom]
}

proc rep {count args} {
  set out {}
  for {set i 0} {$i < $count} {incr i} { foreach item $args { lappend out $item } }
  return $out
}
proc fingers {name} { return [lindex $::mos($name) 3] }

# a device cut into units of nearly equal fingers, and two devices interleaved ABBA by unit
proc units_of {name parts} {
  set total [fingers $name]
  set out {}
  for {set i 0} {$i < $parts} {incr i} { lappend out [list $name [expr {$total / $parts + ($i < $total % $parts)}]] }
  return $out
}
proc abba {a b parts} {
  set as [units_of $a $parts]
  set bs [units_of $b $parts]
  set out {}
  for {set i 0} {$i < $parts} {incr i 2} {
    lappend out [lindex $as $i] [lindex $bs $i] [lindex $bs [expr {$i + 1}]] [lindex $as [expr {$i + 1}]]
  }
  return $out
}

# floorplan, bottom row first
set rows {}
lappend rows [list caps cap {xccab xccp xchold}]

set chain {}
for {set i 1} {$i <= [lindex $res(xrhold) 2]} {incr i} { lappend chain [list xrhold $i] }
lappend rows [list res res [concat {{dummy xr1} {xr1 1} {xr2 1} {xr2 2} {xr1 2} {dummy xr1} {dummy xrzp} {xrzp 1} {dummy xrzp}} \
  {{dummy xrhold}} $chain {{dummy xrhold}} {{dummy xrs} {xrs 1} {xrr 1} {dummy xrs}}]]

lappend rows [list switch_n n vss [concat [rep [fingers xsp1] {xsp1 1}] [rep [fingers xsn1] {xsn1 1}] \
  [rep [fingers xdp1] {xdp1 1}] [rep [fingers xdn1] {xdn1 1}]]]

lappend rows [list fold n vss [concat {{dummy xmn1 1}} [abba xmn1 xmn2 6] \
  {{dummy xmn1 1} gap {dummy xmnc1 1}} [abba xmnc1 xmnc2 4] {{dummy xmnc1 1}}]]

lappend rows [list bias_n n vss {{xmnb 1} {xmnf 1} {xmnvcn 1} {xmnvcp 1} {xmfk 1} {xmhk 1} {xmfo 1} \
  {xmokn 1} {xmoki 1} {xmparkn 1} {xin 1}}]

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

lappend rows [list hold_p p hd [rep [fingers xmc] {xmc 1}]]

# input pair, common centroid over two rows sharing the tail well
set a [units_of xmi1 4]
set b [units_of xmi2 4]
lappend rows [list pair_lower p tail [list {dummy xmi1 1} [lindex $a 0] [lindex $b 0] [lindex $b 1] [lindex $a 1] {dummy xmi1 1}]]
lappend rows [list pair_upper p tail [list {dummy xmi1 1} [lindex $b 2] [lindex $a 2] [lindex $a 3] [lindex $b 3] {dummy xmi1 1}]]

# drawing helpers
proc on_grid {v} { return [format %.3f [expr {round($v / $::grid) * $::grid}]] }
proc rect {layer x0 y0 x1 y1} {
  box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
  paint $layer
}
proc pitch {l} { return [expr {$l + 0.29}] }
proc reach {row net x} { lappend ::reach($row,$net) $x }
proc via1_on {x halfwidth y0 y1} { rect via1 [expr {$x - $halfwidth}] [expr {$y0 + 0.05}] [expr {$x + $halfwidth}] [expr {$y1 - 0.05}] }

# nets below and above each row; a net in more than one of these groups gets a trunk
proc row_groups {row} {
  lassign $row rowname kind
  set below {}
  set above {}
  if {$kind eq "n" || $kind eq "p"} { lappend below [lindex $row 2] }
  foreach item [lindex $row end] {
    lassign $item name index
    if {$name eq "gap" || $name eq "dummy"} continue
    switch $kind {
      res { lassign [segment_nets $name $index] top bottom; lappend below $bottom; lappend above $top }
      cap { lassign [dict get $::caps $name] w l top bottom; lappend below $bottom; lappend above $top }
      default { lassign $::mos($name) type w l nf d g s; lappend below $d $s; lappend above $g }
    }
  }
  return [list [lsort -unique $below] [lsort -unique $above]]
}
proc segment_nets {name index} {
  lassign $::res($name) wname l count top bottom
  set upper [expr {$index == 1 ? $top : "${name}_[expr {$index - 1}]"}]
  set lower [expr {$index == $count ? $bottom : "${name}_$index"}]
  # odd segments run top to bottom, even ones bottom to top
  if {$index % 2 == 0} { return [list $lower $upper] }
  return [list $upper $lower]
}
foreach {name w l top bottom} $cap_table {
  set units 1
  if {$w > 30 || $l > 30} { set w [expr {$w / 2.0}]; set l [expr {$l / 2.0}]; set units 4 }
  dict set caps $name [list $w $l $top $bottom $units]
}

foreach row $rows {
  foreach group [row_groups $row] { foreach net $group { incr uses($net) } }
}
set x 0.0
foreach net [lsort [array names uses]] {
  if {$uses($net) < 2 && [lsearch $ports $net] < 0} continue
  set width [expr {[lsearch $wide_nets $net] >= 0 ? 4.0 : 0.8}]
  set trunk($net) [list [expr {$x + $width / 2}] $width]
  set x [expr {$x + $width + 1.0}]
}
set x_start [expr {$x + 3.0}]

load linear_stage -force
set y 0.0
set count 0

# bars and gate tracks: met2, stretched to the net's trunk
proc draw_bars {row} {
  foreach net $::bar_order($row) {
    lassign $::bar($row,$net) y0 y1
    set xs $::reach($row,$net)
    if {[info exists ::trunk($net)]} {
      lassign $::trunk($net) tx tw
      lappend xs [expr {$tx - $tw / 2 - 0.3}]
      lappend ::attach($net) [list $y0 $y1]
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.4}] $y0 [expr {[lindex $xs end] + 0.4}] $y1
    if {[lsearch $::ports $net] >= 0 && ![info exists ::labelled($net)]} {
      set ::labelled($net) 1
      set lx [expr {[lindex $xs end] - 0.2}]
      box [on_grid [expr {$lx - 0.2}]]um [on_grid $y0]um [on_grid $lx]um [on_grid $y1]um
      label $net c metal2
      port make [expr {[lsearch $::ports $net] + 1}]
    }
  }
}
proc add_bar {row net height} {
  set ::bar($row,$net) [list $::y [expr {$::y + $height}]]
  lappend ::bar_order($row) $net
  set ::y [expr {$::y + $height + 0.5}]
}
proc bar_height {net} { return [expr {[lsearch $::wide_nets $net] >= 0 ? 3.5 : 0.6}] }

proc draw_mos_row {row kind body items} {
  # nets on bars below the devices and on gate tracks above them
  set sd [list $body]
  set gates {}
  set wmax 0
  foreach item $items {
    lassign $item name
    if {$name eq "gap"} continue
    if {$name eq "dummy"} { set name [lindex $item 1]; set wmax [expr {max($wmax, [lindex $::mos($name) 1])}]; continue }
    lassign $::mos($name) type w l nf d g s
    lappend sd $d $s
    lappend gates $g
    set wmax [expr {max($wmax, $w)}]
  }
  foreach net [lsort -unique $sd] { add_bar $row $net [bar_height $net] }
  set yd [expr {$::y + 0.4}]
  set ::y [expr {$yd + $wmax + 1.3}]
  foreach net [lsort -unique $gates] { add_bar $row.g $net 0.5 }
  set yt [expr {$::y - 0.2}]

  set x $::x_start
  foreach item $items {
    lassign $item name nf
    if {$name eq "gap"} { set x [expr {$x + 3.0}]; continue }
    set dummy [expr {$name eq "dummy"}]
    if {$dummy} { set name $nf; set nf [lindex $item 2] }
    lassign $::mos($name) type w l total d g s
    if {$dummy} { set d $body; set g $body; set s $body } else { incr ::drawn($name) $nf }
    if {$nf > 1 && $l < 0.26} { error "$name: draw short gates one finger at a time" }
    set p [pitch $l]
    set pmos [string match p* $type]
    box [on_grid [expr {$x - ($pmos ? 0.18 : 0.0)}]]um [on_grid [expr {$yd - ($pmos ? 0.31 : 0.13)}]]um \
        [on_grid [expr {$x - ($pmos ? 0.18 : 0.0)}]]um [on_grid [expr {$yd - ($pmos ? 0.31 : 0.13)}]]um
    magic::gencell sky130::sky130_fd_pr__$type ${name}_[incr ::count] w $w l $l nf $nf guard 0 topc 1 botc 0

    # source and drain strips down to their bars
    for {set i 0} {$i <= $nf} {incr i} {
      set sx [expr {$x + 0.145 + $i * $p}]
      set net [expr {$i % 2 ? $d : $s}]
      lassign $::bar($row,$net) b0 b1
      rect metal1 [expr {$sx - 0.115}] $b0 [expr {$sx + 0.115}] [expr {$yd + 0.3}]
      via1_on $sx 0.13 $b0 $b1
      reach $row $net $sx
    }

    # gate pads joined, then up to the gate track
    set x0 [expr {$x + 0.145}]
    set x1 [expr {$x0 + $nf * $p}]
    set g0 [expr {$yd + $w + ($pmos ? 0.205 : 0.16)}]
    set g1 [expr {$g0 + 0.23}]
    rect metal1 [expr {$x0 + 0.1}] $g0 [expr {$x1 - 0.1}] $g1
    if {$dummy} {
      rect metal1 [expr {$x0 - 0.115}] [expr {$yd + $w - 0.3}] [expr {$x0 + 0.115}] $g1
    } else {
      set gx [expr {($x0 + $x1) / 2}]
      lassign $::bar($row.g,$g) t0 t1
      rect metal1 [expr {$gx - 0.15}] $g0 [expr {$gx + 0.15}] $t1
      via1_on $gx 0.13 $t0 $t1
      reach $row.g $g $gx
    }
    set x [expr {$x1 + 0.145 + 0.7}]
  }

  # body tap above the gate tracks, tied to the body bar at the row's left end
  set tx0 [expr {$::x_start - 1.5}]
  set tap [expr {$kind eq "p" ? "nsd" : "psd"}]
  rect $tap $tx0 $yt $x [expr {$yt + 0.6}]
  rect [expr {$kind eq "p" ? "nsc" : "psc"}] [expr {$tx0 + 0.1}] [expr {$yt + 0.2}] [expr {$x - 0.1}] [expr {$yt + 0.4}]
  rect locali $tx0 [expr {$yt + 0.1}] $x [expr {$yt + 0.5}]
  rect mcon [expr {$tx0 + 0.1}] [expr {$yt + 0.2}] [expr {$x - 0.1}] [expr {$yt + 0.4}]
  rect metal1 $tx0 [expr {$yt + 0.1}] $x [expr {$yt + 0.5}]
  lassign $::bar($row,$body) b0 b1
  rect metal1 $tx0 $b0 [expr {$tx0 + 0.6}] [expr {$yt + 0.5}]
  via1_on [expr {$tx0 + 0.3}] 0.3 $b0 $b1
  reach $row $body $tx0
  if {$kind eq "p"} { rect nwell [expr {$tx0 - 0.5}] [expr {$yd - 0.7}] [expr {$x + 0.5}] [expr {$yt + 1.0}] }
  set ::row_box($row) [list [expr {$yd - 0.7}] [expr {$yt + 1.0}] [expr {$x + 0.5}]]
  set ::y [expr {$yt + 2.5}]
  draw_bars $row
  draw_bars $row.g
}

proc draw_res_row {row items} {
  set segments {}
  foreach item $items {
    lassign $item name index
    if {$name eq "dummy"} {
      lassign $::res($index) wname l
      lappend segments [list $wname $l vss vss]
    } else {
      lassign $::res($name) wname l
      lappend segments [concat [list $wname $l] [segment_nets $name $index]]
    }
  }
  set lower {}; set upper {}; set hmax 0
  foreach segment $segments {
    lassign $segment wname l top bottom
    lappend lower $bottom; lappend upper $top
    set hmax [expr {max($hmax, $l + 4.16)}]
  }
  foreach net [lsort -unique $lower] { add_bar $row.below $net [bar_height $net] }
  set yr [expr {$::y + 0.8}]
  set ::y [expr {$yr + $hmax + 1.0}]
  foreach net [lsort -unique $upper] { add_bar $row.above $net [bar_height $net] }

  set x $::x_start
  foreach segment $segments {
    lassign $segment wname l top bottom
    set w [expr {[string map {p .} $wname] + 0.0}]
    box [on_grid $x]um [on_grid $yr]um [on_grid $x]um [on_grid $yr]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_$wname res_[incr ::count] l $l guard 0
    set cx [expr {$x + $w / 2}]
    set half [expr {max(0.13, $w / 2 - 0.3)}]
    lassign $::bar($row.below,$bottom) b0 b1
    rect metal1 [expr {$x + 0.05}] $b0 [expr {$x + $w - 0.05}] [expr {$yr + 1.0}]
    via1_on $cx $half $b0 $b1
    reach $row.below $bottom $cx
    lassign $::bar($row.above,$top) b0 b1
    rect metal1 [expr {$x + 0.05}] [expr {$yr + $l + 3.0}] [expr {$x + $w - 0.05}] $b1
    via1_on $cx $half $b0 $b1
    reach $row.above $top $cx
    set x [expr {$x + $w + 1.6}]
  }
  set ::y [expr {$::y + 2.0}]
  draw_bars $row.below
  draw_bars $row.above
}

proc draw_cap_row {row items} {
  set lower {}; set upper {}; set lmax 0
  foreach name $items {
    lassign [dict get $::caps $name] w l top bottom
    lappend lower $bottom; lappend upper $top
    set lmax [expr {max($lmax, $l)}]
  }
  foreach net [lsort -unique $lower] { add_bar $row.below $net [bar_height $net] }
  set yc [expr {$::y + 1.5}]
  set ::y [expr {$yc + $lmax + 4.0}]
  foreach net [lsort -unique $upper] { add_bar $row.above $net [bar_height $net] }

  set x $::x_start
  foreach name [concat {*}[lmap name $items { lrepeat [lindex [dict get $::caps $name] 4] $name }]] {
    lassign [dict get $::caps $name] w l top bottom
    box [on_grid $x]um [on_grid $yc]um [on_grid $x]um [on_grid $yc]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_[incr ::count] w $w l $l
    lassign $::bar($row.below,$bottom) b0 b1
    rect metal3 [expr {$x + 1.0}] $b0 [expr {$x + 3.0}] [expr {$yc + 1.0}]
    rect via2 [expr {$x + 1.1}] [expr {$b0 + 0.05}] [expr {$x + 2.9}] [expr {$b1 - 0.05}]
    reach $row.below $bottom [expr {$x + 2.0}]
    # top plate up on met4, then down to met3 beyond the 1.34 um that the bottom plate keeps clear
    set v0 [expr {$yc + $l + 2.2}]
    lassign $::bar($row.above,$top) b0 b1
    rect metal4 [expr {$x + 1.0}] [expr {$yc + $l - 1.0}] [expr {$x + 3.0}] [expr {$v0 + 0.8}]
    rect via3 [expr {$x + 1.0}] $v0 [expr {$x + 3.0}] [expr {$v0 + 0.8}]
    rect metal3 [expr {$x + 1.0}] $v0 [expr {$x + 3.0}] $b1
    rect via2 [expr {$x + 1.1}] [expr {$b0 + 0.05}] [expr {$x + 2.9}] [expr {$b1 - 0.05}]
    reach $row.above $top [expr {$x + 2.0}]
    set x [expr {$x + $w + 1.86 + 4.0}]
  }
  set ::y [expr {$::y + 2.0}]
  draw_bars $row.below
  draw_bars $row.above
}

foreach row $rows {
  lassign $row rowname kind
  switch $kind {
    cap { draw_cap_row $rowname [lindex $row 2] }
    res { draw_res_row $rowname [lindex $row 2] }
    default { draw_mos_row $rowname $kind [lindex $row 2] [lindex $row 3] }
  }
}

# one well under both halves of the input pair
lassign $row_box(pair_lower) w0
lassign $row_box(pair_upper) w1 w2 w3
rect nwell [expr {$x_start - 2.0}] $w0 $w3 $w2

foreach name [array names drawn] {
  if {$drawn($name) != [fingers $name]} { error "$name: [fingers $name] fingers, $drawn($name) drawn" }
}

# trunks: met3, with met1 beside it for the supply and output currents
foreach net [array names trunk] {
  lassign $trunk($net) tx tw
  set ys [lsort -real [join $attach($net)]]
  set x0 [expr {$tx - $tw / 2}]
  set x1 [expr {$tx + $tw / 2}]
  rect metal3 $x0 [lindex $ys 0] $x1 [lindex $ys end]
  if {[lsearch $wide_nets $net] >= 0} { rect metal1 $x0 [lindex $ys 0] $x1 [lindex $ys end] }
  foreach span $attach($net) {
    lassign $span y0 y1
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.05}] [expr {$x1 - 0.1}] [expr {$y1 - 0.05}]
    if {[lsearch $wide_nets $net] >= 0} { rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.05}] [expr {$x1 - 0.1}] [expr {$y1 - 0.05}] }
  }
}

select top cell
puts "linear_stage: [box values]"
file mkdir build/layout
cd build/layout
save linear_stage
gds write linear_stage.gds
quit -noprompt
