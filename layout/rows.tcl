set grid 0.005

# tables of the cell script into the arrays that the drawing procs read
proc read_tables {} {
  uplevel #0 {
    foreach {name type w l nf d g s} $mos_table {
      set mos($name) [list $type [expr {double($w) / $nf}] $l $nf $d $g $s]
      set drawn($name) 0
    }
    foreach {name wname l segments top bottom} $res_table {
      set res($name) [list $wname [expr {double($l) / $segments}] $segments $top $bottom]
    }

    foreach {name w l top bottom} $cap_table {
      set units 1
      if {$w > 30 || $l > 30} { set w [expr {$w / 2.0}]; set l [expr {$l / 2.0}]; set units 4 }
      dict set caps $name [list $w $l $top $bottom $units]
    }
  }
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
  set items [lindex $row end]
  if {$kind eq "decap"} { set items [concat {*}$items] }
  foreach item $items {
    lassign $item name index
    if {$name eq "gap" || $name eq "dummy"} continue
    switch $kind {
      res { lassign [segment_nets $name $index] top bottom; lappend below $bottom; lappend above $top }
      cap { lassign [dict get $::caps $name] w l top bottom; lappend below $bottom; lappend above $top }
      decap { lassign $::mos($name) type w l nf d g s; lappend below $s; lappend above $g }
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
# trunk places at the left edge, then the empty cell
proc start_cell {name} {
  uplevel #0 {
    foreach row $rows {
      foreach group [row_groups $row] { foreach net $group { incr uses($net) } }
    }
    set x 0.0
    foreach net [near_last [array names uses]] {
      if {$uses($net) < 2 && [lsearch $ports $net] < 0} continue
      if {[info exists inner_trunks] && [dict exists $inner_trunks $net]} continue
      set width [expr {[lsearch $wide_nets $net] >= 0 ? 4.0 : 0.8}]
      set trunk($net) [list [expr {$x + $width / 2}] $width]
      set x [expr {$x + $width + 1.0}]
    }
    set x_start [expr {$x + 3.0}]

    # inner trunks run over the rows at their given distance from the rows' start
    if {[info exists inner_trunks]} {
      dict for {net offset} $inner_trunks { set trunk($net) [list [expr {$x_start + $offset}] 0.8] }
    }

  }
  load $name -force
  set ::y 0.0
  set ::count 0
}


# bars and gate tracks: met2, stretched to the net's trunk
proc draw_bars {row} {
  foreach net $::bar_order($row) {
    lassign $::bar($row,$net) y0 y1
    set xs $::reach($row,$net)
    if {[info exists ::trunk($net)]} {
      lassign $::trunk($net) tx tw
      lappend xs [expr {$tx - $tw / 2 - 0.3}]
      if {$tx > $::x_start} { lappend xs [expr {$tx + $tw / 2 + 0.3}] }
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
# nets in sorted order, those of near_nets at the end in their own order (first with "first"),
# so that their bars, tracks and trunks lie next to the devices
proc near_last {nets {end last}} {
  set nets [lsort -unique $nets]
  if {![info exists ::near_nets]} { return $nets }
  set near [lmap net $::near_nets { expr {[lsearch $nets $net] >= 0 ? $net : [continue]} }]
  set far [lmap net $nets { expr {[lsearch $near $net] < 0 ? $net : [continue]} }]
  if {$end eq "first"} { return [concat [lreverse $near] $far] }
  return [concat $far $near]
}
# bars that do not overlap share a track, so a long chain of segments needs few tracks
proc add_packed_bars {row net_points} {
  set spans {}
  foreach item $net_points {
    lassign $item net xs
    if {[info exists ::trunk($net)]} {
      lassign $::trunk($net) tx tw
      lappend xs [expr {$tx - $tw / 2 - 0.3}]
      if {$tx > $::x_start} { lappend xs [expr {$tx + $tw / 2 + 0.3}] }
    }
    set xs [lsort -real $xs]
    lappend spans [list $net [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}]]
  }
  set ends {}
  set tracks {}
  foreach span [lsort -real -index 1 $spans] {
    lassign $span net x0 x1
    set k 0
    while {$k < [llength $ends] && [lindex $ends $k] + 0.5 > $x0} { incr k }
    if {$k == [llength $ends]} { lappend ends $x1; lappend tracks [list $net]; continue }
    lset ends $k $x1
    lset tracks $k [concat [lindex $tracks $k] [list $net]]
  }
  foreach track $tracks {
    set height 0
    foreach net $track {
      set ::bar($row,$net) [list $::y [expr {$::y + [bar_height $net]}]]
      lappend ::bar_order($row) $net
      set height [expr {max($height, [bar_height $net])}]
    }
    set ::y [expr {$::y + $height + 0.5}]
  }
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
  foreach net [near_last $sd] { add_bar $row $net [bar_height $net] }

  # devices that reach 14 um or more below the top tap get a second tap strip under them,
  # because the latch-up rules want every diffusion within 15 um of a tap
  set low_tap [expr {$wmax + 1.1 + [llength [lsort -unique $gates]] >= 14.0}]
  if {$low_tap} {
    set yb [expr {$::y + 0.4}]
    set ::y [expr {$yb + 1.0}]
  }
  set yd [expr {$::y + 0.4}]
  set ::y [expr {$yd + $wmax + 1.3}]
  foreach net [near_last $gates first] { add_bar $row.g $net 0.5 }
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
  set w0 [expr {$yd - 0.7}]
  if {$low_tap} {
    # tap strip on li alone, so the source and drain strips cross it, tied at the left end
    rect $tap $tx0 $yb $x [expr {$yb + 0.6}]
    rect [expr {$kind eq "p" ? "nsc" : "psc"}] [expr {$tx0 + 0.1}] [expr {$yb + 0.2}] [expr {$x - 0.1}] [expr {$yb + 0.4}]
    rect locali $tx0 [expr {$yb + 0.1}] $x [expr {$yb + 0.5}]
    rect mcon [expr {$tx0 + 0.1}] [expr {$yb + 0.2}] [expr {$tx0 + 0.5}] [expr {$yb + 0.4}]
    set w0 [expr {$yb - 0.5}]
  }
  if {$kind eq "p"} { rect nwell [expr {$tx0 - 0.5}] $w0 [expr {$x + 0.5}] [expr {$yt + 1.0}] }
  set ::row_box($row) [list $w0 [expr {$yt + 1.0}] [expr {$x + 0.5}]]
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
  if {[info exists ::packed_rows] && [lsearch $::packed_rows $row] >= 0} {
    # segment centres of each net
    set x $::x_start
    foreach segment $segments {
      lassign $segment wname l top bottom
      set w [expr {[string map {p .} $wname] + 0.0}]
      lappend at(below,$bottom) [expr {$x + $w / 2}]
      lappend at(above,$top) [expr {$x + $w / 2}]
      set x [expr {$x + $w + 1.6}]
    }
    add_packed_bars $row.below [lmap {key xs} [array get at below,*] { list [string range $key 6 end] $xs }]
    set yr [expr {$::y + 0.8}]
    set ::y [expr {$yr + $hmax + 1.0}]
    add_packed_bars $row.above [lmap {key xs} [array get at above,*] { list [string range $key 6 end] $xs }]
  } else {
    foreach net [lsort -unique $lower] { add_bar $row.below $net [bar_height $net] }
    set yr [expr {$::y + 0.8}]
    set ::y [expr {$yr + $hmax + 1.0}]
    foreach net [lsort -unique $upper] { add_bar $row.above $net [bar_height $net] }
  }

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

# decoupling block from the cell's left edge, over the trunks' ends
proc draw_decap_row {row device_rows} {
  lassign $::mos([lindex $device_rows 0 0 0]) type w l total d g s
  if {$d ne $s} { error "$row: drain $d and source $s differ" }
  set pattern [lmap unit [lindex $device_rows 0] { lindex $unit 1 }]
  foreach units $device_rows {
    if {[lmap unit $units { lindex $unit 1 }] ne $pattern} { error "$row: rows of units differ" }
    foreach unit $units {
      if {[lreplace $::mos([lindex $unit 0]) 3 3] ne [list $type $w $l $d $g $s]} { error "$row: [lindex $unit 0] differs" }
    }
  }
  set p [pitch $l]
  set h [expr {$w + 0.88}]
  set gap 0.6
  set edge 0.3

  # trunk ends under the block
  set ys [expr {$::y + 0.5}]
  set rise [lindex [lsort -real [join [lindex [array get ::attach $g] 1]]] end]
  if {$rise eq ""} { set rise $ys }
  foreach net [list $g $s] {
    lassign $::trunk($net) tx tw
    rect metal2 [expr {$tx - $tw / 2}] $ys [expr {$tx + $tw / 2}] [expr {$ys + 1.5}]
    lappend ::attach($net) [list $ys [expr {$ys + 1.5}]]
  }
  set yp [expr {$ys + 2.0}]
  lassign $::trunk($s) tx tw
  rect metal3 [expr {$tx - $tw / 2}] $ys [expr {$tx + $tw / 2}] [expr {$yp + 1.0}]
  # the gate net's trunk is doubled on met4 with vias along all its new length, because one via
  # patch at its end would put about 0.1 ohm in series with the whole bank
  lassign $::trunk($g) tx tw
  set via3_at [list [expr {$tx - $tw / 2 + 0.1}] [expr {$rise + 0.1}] [expr {$tx + $tw / 2 - 0.1}] [expr {$ys + 1.4}]]
  rect metal4 [expr {$tx - $tw / 2}] $rise [expr {$tx + $tw / 2}] $ys

  # tap columns and units along a row
  set x 0.0
  set taps [list $x]
  set units {}
  foreach item [lindex $device_rows 0] {
    lassign $item name nf
    set x [expr {$x + 1.0}]
    lappend units [list $name $nf $x]
    set x [expr {$x + $nf * $p + 0.29 + 0.4}]
    lappend taps $x
  }
  set xr [expr {$x + 0.6}]

  # devices, taps and body straps
  set y0 [expr {$yp + 0.3 + $edge + $gap}]
  set row_count [llength $device_rows]
  for {set r 0} {$r < $row_count} {incr r} {
    set yr [expr {$y0 + $r * ($h + $gap)}]
    set strap [list [expr {$yr + 0.28 + 2 * $edge}] [expr {$yr + $w + 0.6 - 2 * $edge}]]
    lappend straps($s) $strap
    foreach unit $units item [lindex $device_rows $r] {
      lassign $unit - nf ux
      set name [lindex $item 0]
      box [on_grid $ux]um [on_grid $yr]um [on_grid $ux]um [on_grid $yr]um
      magic::gencell sky130::sky130_fd_pr__$type ${name}_[incr ::count] w $w l $l nf $nf guard 0 topc 1 botc 1
      incr ::drawn($name) $nf
      # each strip is widened to the via's width over the whole strap, since a long via column on the
      # generator's 0.23 um strip leaves its end cuts short of met1 (via.5a)
      for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$ux + 0.145 + $i * $p}]
        rect metal1 [expr {$sx - 0.13}] [lindex $strap 0] [expr {$sx + 0.13}] [lindex $strap 1]
        via1_on $sx 0.13 [expr {[lindex $strap 0] + 0.1}] [expr {[lindex $strap 1] - 0.1}]
      }
    }
    foreach tx $taps {
      set t0 [expr {$yr + 0.44}]
      set t1 [expr {$yr + $w + 0.44}]
      rect psd $tx $t0 [expr {$tx + 0.6}] $t1
      foreach layer {psc mcon} { rect $layer [expr {$tx + 0.2}] [expr {$t0 + 0.1}] [expr {$tx + 0.4}] [expr {$t1 - 0.1}] }
      foreach layer {locali metal1} { rect $layer [expr {$tx + 0.1}] [expr {$t0 + 0.1}] [expr {$tx + 0.5}] [expr {$t1 - 0.1}] }
      via1_on [expr {$tx + 0.3}] 0.13 {*}$strap
    }
  }

  # gate plates between the rows, vias in the gap between the poly ends
  set px0 [expr {[lindex $units 0 2] + 0.245}]
  lassign [lindex $units end] name nf ux
  set px1 [expr {$ux + 0.045 + $nf * $p}]
  for {set k 0} {$k <= $row_count} {incr k} {
    set below [expr {$y0 + ($k - 1) * ($h + $gap)}]
    set low [expr {$k == 0 ? $y0 - $gap : $below + $w + 0.6}]
    set high [expr {$k == $row_count ? $below + $h + $gap : $below + $h + $gap + 0.28}]
    set via_low [expr {$k == 0 ? $y0 - $gap : $below + $h}]
    rect metal1 $px0 $low $px1 $high
    rect via1 [expr {$px0 + 0.05}] [expr {$via_low + 0.05}] [expr {$px1 - 0.05}] [expr {$via_low + $gap - 0.05}]
    lappend straps($g) [list [expr {$low - $edge}] [expr {$high + $edge}]]
  }
  set ytop [expr {[lindex $straps($g) end 1] + 0.3}]

  # met2 straps, met3 plane of the body net, met4 plane of the gate net
  foreach net [list $g $s] {
    foreach strap $straps($net) { rect metal2 0.0 [lindex $strap 0] $xr [lindex $strap 1] }
  }
  rect metal3 0.0 $yp $xr $ytop
  # the gate straps reach met4 through one short island a unit, 0.4 um clear of the plane as wide
  # met3 needs, so the plane between the rows stays nearly whole (about 0.08 ohm, 0.28 with
  # islands as long as the units)
  set islands {}
  foreach strap $straps($g) {
    lassign $strap s0 s1
    foreach unit $units {
      lassign $unit name nf ux
      set middle [expr {$ux + 0.145 + $nf * $p / 2}]
      box [on_grid [expr {$middle - 3.4}]]um [on_grid [expr {$s0 - 0.4}]]um [on_grid [expr {$middle + 3.4}]]um [on_grid [expr {$s1 + 0.4}]]um
      erase metal3
      rect metal3 [expr {$middle - 3.0}] $s0 [expr {$middle + 3.0}] $s1
      lappend islands [list [expr {$middle - 2.9}] [expr {$s0 + 0.1}] [expr {$middle + 2.9}] [expr {$s1 - 0.1}]]
    }
  }
  foreach strap $straps($s) { rect via2 0.1 [expr {[lindex $strap 0] + 0.1}] [expr {$xr - 0.1}] [expr {[lindex $strap 1] - 0.1}] }
  foreach island $islands { rect via2 {*}$island; rect via3 {*}$island }
  rect via3 {*}$via3_at
  rect metal4 0.0 $ys $xr $ytop
  set ::row_box($row) [list $yp $ytop $xr]
  set ::y [expr {$ytop + 0.5}]
}

proc draw_rows {} {
  uplevel #0 {
    foreach row $rows {
      lassign $row rowname kind
      switch $kind {
        cap { draw_cap_row $rowname [lindex $row 2] }
        decap { draw_decap_row $rowname [lindex $row 2] }
        res { draw_res_row $rowname [lindex $row 2] }
        default { draw_mos_row $rowname $kind [lindex $row 2] [lindex $row 3] }
      }
    }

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

  }
}

proc write_cell {name} {
  select top cell
  puts "$name: [box values]"
  file mkdir build/layout
  cd build/layout
  save $name
  gds write $name.gds
  quit -noprompt
}
