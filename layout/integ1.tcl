# OTA1 DEVICES
# One line per generated transistor, whose fingers are shared out by the pattern: a letter is one
# finger, d a dummy tied to the source. Both fingers beside a drain stripe must carry the same drain
# net. Finger widths are the schematic's W/nf, because the models are binned by finger width, so a
# pair with an odd number of drain-sharing finger pairs stays a little off the common centroid
# (ABBAABBAAB for the input pair puts each centroid 0.1 pair from the centre).
#   name   model          w     l     source  body    pattern           letter gate drain ...
set mirror_half ffpfftfffnfifpftffnff
set mirror_pairs ${mirror_half}crptnvk[string reverse $mirror_half]
set ota_groups [list \
  in    pfet_01v8_lvt  15    4     tail    tail    ddAABBBBAAAABBBBAAAABBdd {A vgp xp B vgn xn} \
  ff    pfet_01v8_lvt  15    0.35  tailf   tailf   ddAABBBBAAAABBBBAAAABBBBAAAABBBBAAAABBBBAAdd {A vgp fn B vgn fp} \
  cm1   pfet_01v8_lvt  5     1     tailc1  tailc1  ddABBAdd          {A xp dc1 B xn dc1} \
  cm1r  pfet_01v8_lvt  5     1     tailc1  tailc1  AAAA              {A vref1 dr1} \
  cm2   pfet_01v8_lvt  10    1     tailc2  tailc2  ddAABBdd          {A vcs dc2 B vcm vc2} \
  mb    pfet_01v8      4     1     vdd     vdd     dd[regsub -all {.} $mirror_pairs {&&}]dd \
        {i ibias ibias t ibias tail f ibias tailf c ibias tailc1 k ibias tailc2 r ibias vref1 v ibias vbn \
         p ibias outp n ibias outn} \
  mbc   pfet_01v8      4     1     vdd     vdd     AABBAAAA          {A vc1 tail B vc1 vc1} \
  fb    nfet_01v8      5     1     vss     vss     ddAABBBBAAdd      {A xp fp B xn fn} \
  fc    nfet_01v8      6     1     vss     vss     AABBBBAA          {A vc2 fp B vc2 fn} \
  m15   nfet_01v8      2     4     vss     vss     A                 {A dc1 dc1} \
  m16   nfet_01v8      2     4     vss     vss     A                 {A dr1 dr1} \
  m7    nfet_01v8      2     4     vss     vss     AA                {A dc1 vc1} \
  m9    nfet_01v8      4     8     sb      vss     A                 {A vbn vbn} \
  m17   nfet_01v8      2     1     vss     vss     A                 {A vref1 vref1} \
  m26   nfet_01v8      1.5   1     vss     vss     A                 {A dc2 dc2} \
  m27   nfet_01v8      1.5   1     vss     vss     A                 {A vc2 vc2} \
  casa1 nfet_01v8_lvt  8     0.5   cp      vss     AA                {A vbn xp} \
  casb1 nfet_01v8_lvt  8     0.5   cn      vss     AA                {A vbn xn} \
  casb2 nfet_01v8_lvt  8     0.5   cn      vss     AA                {A vbn xn} \
  casa2 nfet_01v8_lvt  8     0.5   cp      vss     AA                {A vbn xp} \
  snka1 nfet_01v8      4     8     sp      vss     AA                {A vbn cp} \
  snkb1 nfet_01v8      4     8     sn      vss     AA                {A vbn cn} \
  snkb2 nfet_01v8      4     8     sn      vss     AA                {A vbn cn} \
  snka2 nfet_01v8      4     8     sp      vss     AA                {A vbn cp} \
  outa1 nfet_01v8_lvt  12    0.5   fp      vss     AA                {A vref1 outp} \
  outb1 nfet_01v8_lvt  12    0.5   fn      vss     AA                {A vref1 outn} \
  outb2 nfet_01v8_lvt  12    0.5   fn      vss     AA                {A vref1 outn} \
  outa2 nfet_01v8_lvt  12    0.5   fp      vss     AA                {A vref1 outp} \
]

# OTA1 PASSIVES
# Resistors are strings of equal segments in series, folded so that both ends come out at the
# bottom. Capacitors list the top plate first.
#   name  kit resistor   w     segment l  segments  from  to
set ota_resistors {
  r5    res_high_po_1p41  1.41  43.4     2         vss   sp
  r6    res_high_po_1p41  1.41  43.4     2         vss   sn
  r9    res_high_po_1p41  1.41  86.8     4         sb    vss
  r1    res_high_po_0p35  0.35  89.6667  6         vcs   outp
  r2    res_high_po_0p35  0.35  89.6667  6         vcs   outn
}
#   name  w   l   top  bottom
set ota_capacitors {
  c1    30  30  xp   vss
  c2    30  30  xn   vss
  c3    5   5   vcs  outp
  c4    5   5   vcs  outn
}

# INPUT BANKS AND DAC DRIVERS
proc rin_groups {side} {
  set vg vg$side
  return [list \
    rin${side}1 nfet_01v8_lvt 5 0.15 $vg      vss AAAAAAAA         [list A rhi$side bhi$side] \
    rin${side}3 nfet_01v8_lvt 5 0.15 $vg      vss AAAAAAAAAAAAAAAA [list A range_lo blo$side] \
    rin${side}2 pfet_01v8_lvt 6 0.35 bhi$side vdd AAAA             [list A range_lo $vg] \
    rin${side}4 pfet_01v8_lvt 6 0.35 blo$side vdd AAAAAAAA         [list A rhi$side $vg] \
    rin${side}5 pfet_01v8     1 0.15 vdd      vdd A                [list A range_lo rhi$side] \
    rin${side}6 nfet_01v8   0.5 0.15 vss      vss A                [list A range_lo rhi$side]]
}

# Each unit drives its two legs from vrefp/vrefn, with the PMOS wells on vrefp. The first
# inverter is skewed so that legp, which also drives the second, rises as fast as it falls.
proc driver_groups {unit} {
  return [list \
    drv${unit}p1 pfet_01v8 3.75 0.15 vrefp vrefp AA [list A sel$unit legp$unit] \
    drv${unit}n1 nfet_01v8 1.75 0.15 vrefn vss   A  [list A sel$unit legp$unit] \
    drv${unit}p2 pfet_01v8 3 0.15 vrefp vrefp AA [list A legp$unit legn$unit] \
    drv${unit}n2 nfet_01v8 3 0.15 vrefn vss   A  [list A legp$unit legn$unit]]
}

# DAC ARRAY
# Block b holds segment b of every leg. A unit's slot in block b is shifted by 7 b (mod 15), so
# every unit sits once in every slot and all units share the array's centre as their centroid.
set units 15
set segment_l 83.7
set dummies 2
set rin_columns {p hi n hi p lo n lo p lo n lo}

# GRID AND WIRING RULES (um)
set track_pitch 0.7
set array_pitch 1.1     ;# wider over the array, whose leg nodes all hang off the virtual grounds
set trunk_pitch 0.8
set row_gap 1.2
set device_gap 1.5
set ports {vinp vinn vgp vgn outp outn sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3
           sel2 sel1 sel0 range_lo vrefp vrefn vcm ibias vdd vss}
set probed {tail xp xn vc1 vc2}
set right_nets {vrefp vrefn vss}
for {set unit 0} {$unit < $units} {incr unit} {lappend right_nets sel$unit legp$unit legn$unit}

# PAINTING
# coordinates in um, on the 5 nm grid
proc u {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
  box [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
  paint $layer
}

# m1 grows along the stripe (vertical) or across a gate pad (horizontal), m2 along the wire above
proc via1 {x y {m1 vertical}} {
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  if {$m1 eq "vertical"} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
  } else {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
  }
  rect metal2 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
}

proc via2 {x y} {
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
  rect metal2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
  rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
  rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
  rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
  rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

proc wire2 {x y0 y1} { rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1 }

# GENERATED DEVICES
# A generated cell is written once and read back, because its shapes give the places to wire.
proc shapes {def} {
  global parsed
  if {[info exists parsed($def)]} { return $parsed($def) }
  writeall force $def
  set found [dict create]
  set layer ""
  set file [open $def.mag]
  foreach line [split [read $file] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
      dict lappend found $layer [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
    } elseif {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
      dict set found fixed [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
    }
  }
  close $file
  if {![dict exists $found fixed]} {
    set all {}
    dict for {key rects} $found { if {$key ne "checkpaint"} { lappend all {*}$rects } }
    dict set found fixed [bounds $all]
  }
  set parsed($def) $found
  return $found
}

proc bounds {rects} {
  set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
  foreach r $rects {
    lassign $r a b c d
    set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
    set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
  }
  return [list $x0 $y0 $x1 $y1]
}

# Places a generated device with its fixed box's top left corner at (x, top) and returns its
# shapes, moved to where they now lie.
proc generate {name device x top args} {
  box [u $x] [u [expr {$top - 500}]] [u $x] [u [expr {$top - 500}]]
  magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
  select cell $name
  set found [shapes [instance list celldef]]
  lassign [dict get $found fixed] fx0 fy0 fx1 fy1
  set rise [u [expr {500 - ($fy1 - $fy0)}]]
  move n $rise
  lassign [instance list abutment] ux0 uy0
  select clear
  set dx [expr {$ux0 * 0.005 - $fx0}]
  set dy [expr {$uy0 * 0.005 - $fy0}]
  set moved [dict create]
  dict for {key rects} $found {
    if {$key eq "fixed"} { set rects [list $rects] }
    set list {}
    foreach r $rects {
      lassign $r a b c d
      lappend list [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    dict set moved $key $list
  }
  return $moved
}

proc layer {found key} { return [expr {[dict exists $found $key] ? [dict get $found $key] : {}}] }

proc centre {r} { lassign $r a b c d; return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]] }

# STUBS AND CHANNELS
# Every terminal drops a metal2 stub into the channel under its row (over the array, also up into
# the channel above). Each net has one metal3 track in a channel, and nets that meet in several
# channels or are ports run on a metal2 trunk outside the core.
proc stub {channel net x y} {
  global stubs
  dict lappend stubs $channel [list $net $x $y]
}

proc channel {channel edge direction {pitch 0} {fixed {}}} {
  global stubs trunk_x tracks track_pitch
  if {$pitch == 0} { set pitch $track_pitch }
  set spans [dict create]
  foreach s [dict get $stubs $channel] {
    lassign $s net x y
    if {[dict exists $spans $net]} {
      lassign [dict get $spans $net] a b
      dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
      dict set spans $net [list $x $x]
    }
  }
  foreach net [dict keys $spans] {
    if {[info exists trunk_x($net)]} {
      lassign [dict get $spans $net] a b
      foreach x $trunk_x($net) { set a [expr {min($a, $x)}]; set b [expr {max($b, $x)}] }
      dict set spans $net [list $a $b]
    }
  }

  # Nets in the fixed dict keep their own row, and the rest are packed from the left edge onto
  # the rows beyond those.
  set order [lsort -real -index 1 [lmap net [dict keys $spans] { list $net [lindex [dict get $spans $net] 0] }]]
  set reserved [expr {[dict size $fixed] ? [tcl::mathfunc::max {*}[dict values $fixed]] + 1 : 0}]
  set ends [lrepeat $reserved -1e9]
  foreach item $order {
    set net [lindex $item 0]
    lassign [dict get $spans $net] a b
    if {[dict exists $fixed $net]} {
      set row [dict get $fixed $net]
      if {[lindex $ends $row] + 1.2 >= $a} { error "channel $channel: $net overlaps row $row" }
    } else {
      set row -1
      for {set t $reserved} {$t < [llength $ends]} {incr t} {
        if {[lindex $ends $t] + 1.2 < $a} { set row $t; break }
      }
      if {$row < 0} { set row [llength $ends]; lappend ends $b }
    }
    lset ends $row $b
    set y [expr {$edge + $direction * (1.0 + $row * $pitch)}]
    rect metal3 [expr {$a - 0.3}] [expr {$y - 0.165}] [expr {$b + 0.3}] [expr {$y + 0.165}]
    set track($net) $y
    lappend tracks($net) [list $y $a $b]
  }
  foreach s [dict get $stubs $channel] {
    lassign $s net x y
    wire2 $x $y $track($net)
    via2 $x $track($net)
  }
  return [expr {$edge + $direction * (1.0 + [llength $ends] * $pitch + 0.4)}]
}

# MOSFET GROUPS
# Gates: a group with one gate net and no dummies joins its gate pads with metal1. Otherwise every
# pad rises on metal2 (first gate net) or metal3 (second) to a strap above the guard ring, which
# keeps the two gates of a pair apart where their fingers interleave.
proc mos_group {row x top name model w l source body pattern letters} {
  set nf [string length $pattern]
  set gates {}
  foreach {letter gate drain} $letters { if {$gate ni $gates} { lappend gates $gate } }
  set dummy [string match *d* $pattern]
  set risers [expr {$dummy || [llength $gates] > 1}]
  set pads [expr {$risers ? "topc 1 botc 0" : "topc 1 botc 1"}]
  set found [generate $name $model $x [expr {$top - 2.2}] w $w l $l nf $nf guard 1 {*}$pads]
  set map [dict create d [list $source $source]]
  foreach {letter gate drain} $letters { dict set map $letter [list $gate $drain] }

  # source and drain stripes, left to right
  set contacts [lsort -real -index 0 [concat [layer $found ndiffc] [layer $found pdiffc]]]
  if {[llength $contacts] != $nf + 1} { error "$name: expected [expr {$nf + 1}] stripes, found [llength $contacts]" }
  set fingers [split $pattern ""]
  for {set k 0} {$k <= $nf} {incr k} {
    lassign [lindex $contacts $k] a b c d
    set x_k [expr {($a + $c) / 2.0}]
    lappend stripe_x $x_k
    if {$k % 2 == 0} {
      set net $source
    } else {
      set nets {}
      foreach j [list [expr {$k - 1}] $k] {
        if {$j < $nf} { lappend nets [lindex [dict get $map [lindex $fingers $j]] 1] }
      }
      if {[llength [lsort -unique $nets]] != 1} { error "$name: stripe $k joins $nets" }
      set net [lindex $nets 0]
    }
    via1 $x_k [expr {$b + 0.15}]
    stub $row $net $x_k [expr {$b + 0.15}]
  }

  # guard ring and body tie
  set ring [bounds [concat [layer $found psubdiffcont] [layer $found nsubdiffcont]]]
  lassign $ring rx0 ry0 rx1 ry1
  set ymid [expr {($ry0 + $ry1) / 2.0}]
  set xt [expr {$rx1 + 1.6}]
  rect locali [expr {$rx1 - 0.17}] [expr {$ymid - 0.15}] [expr {$xt + 0.15}] [expr {$ymid + 0.15}]
  rect mcon [expr {$xt - 0.085}] [expr {$ymid - 0.085}] [expr {$xt + 0.085}] [expr {$ymid + 0.085}]
  via1 $xt $ymid
  stub $row $body $xt $ymid

  # gates
  set polys [lsort -real -index 0 [dict get $found polycont]]
  if {!$risers} {
    set xg [expr {$rx1 + 0.6}]
    set ys {}
    foreach side {1 0} {
      set row_pads {}
      foreach p $polys { if {([lindex [centre $p] 1] > $ymid) == $side} { lappend row_pads $p } }
      if {![llength $row_pads]} continue
      lassign [bounds $row_pads] a b c d
      rect metal1 [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$xg + 0.15}] [expr {$d + 0.03}]
      lappend ys [expr {($b + $d) / 2.0}]
    }
    rect metal1 [expr {$xg - 0.15}] [expr {min([lindex $ys 0], [lindex $ys end], $ymid - 0.2)}] [expr {$xg + 0.15}] [expr {max([lindex $ys 0], [lindex $ys end])}]
    via1 $xg [expr {$ymid - 0.2}]
    stub $row [lindex $gates 0] $xg [expr {$ymid - 0.2}]
    return [expr {$xt + 0.4}]
  }
  if {$l < 0.35} { error "$name: gate risers need l of 0.35 or more" }
  if {[llength $polys] != $nf} { error "$name: expected $nf gate pads, found [llength $polys]" }
  set ya [expr {$ry1 + 0.8}]
  set yb [expr {$ry1 + 1.6}]
  set runs {}
  for {set j 0} {$j < $nf} {incr j} {
    set letter [lindex $fingers $j]
    lassign [centre [lindex $polys $j]] px py
    if {$letter eq "d"} continue
    set gate [lindex [dict get $map $letter] 0]
    set layer [expr {$gate eq [lindex $gates 0] ? "metal2" : "metal3"}]
    via1 $px $py horizontal
    if {$layer eq "metal3"} { via2 $px $py }
    # consecutive pads of one gate share a riser
    if {[llength $runs] && [lindex $runs end 0] eq $gate && [lindex $runs end 2] == $j - 1} {
      lset runs end 2 $j
      lset runs end 4 $px
    } else {
      lappend runs [list $gate $layer $j $px $px $py]
    }
  }
  foreach run $runs {
    lassign $run gate layer j a b py
    set top_y [expr {$layer eq "metal2" ? $ya : $yb}]
    set half [expr {$layer eq "metal2" ? 0.15 : 0.19}]
    rect $layer [expr {$a - $half}] [expr {$py - 0.18}] [expr {$b + $half}] [expr {$top_y + 0.15}]
  }
  set xa [expr {$rx1 + 0.7}]
  set xb [expr {$rx0 - 0.7}]
  foreach gate $gates layer {metal2 metal3} y [list $ya $yb] xs [list $xa $xb] {
    if {$gate eq ""} continue
    set pad_x {}
    foreach run $runs { if {[lindex $run 0] eq $gate} { lappend pad_x {*}[lrange $run 3 4] } }
    set a [expr {min($xs, [tcl::mathfunc::min {*}$pad_x]) - 0.15}]
    set b [expr {max($xs, [tcl::mathfunc::max {*}$pad_x]) + 0.15}]
    rect $layer $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
    if {$layer eq "metal3"} { via2 $xs $y } else { rect metal2 [expr {$xs - 0.15}] [expr {$y - 0.15}] [expr {$xs + 0.15}] [expr {$y + 0.15}] }
    stub $row $gate $xs $y
  }

  # dummy gates to the outer source stripes
  if {$dummy} {
    foreach {j0 j1 k0 sense} [list 0 1 0 1 [expr {$nf - 1}] [expr {$nf - 2}] $nf -1] {
      lassign [lindex $polys $j0] a b c d
      lassign [lindex $polys $j1] e f g h
      set xs [lindex $stripe_x $k0]
      set outer [expr {$xs - $sense * 0.4}]
      set inner [expr {$sense > 0 ? $g + 0.06 : $e - 0.06}]
      rect metal1 $outer [expr {$b - 0.03}] $inner [expr {$d + 0.03}]
      lassign [lindex $contacts $k0] ca cb cc cd
      rect metal1 $outer [expr {($cb + $cd) / 2.0}] [expr {$xs + $sense * 0.115}] [expr {$b}]
    }
  }
  return [expr {$xt + 0.4}]
}

# RESISTOR STRINGS AND CAPACITORS
proc res_string {row x top name device w l n from to} {
  set found [generate $name $device $x [expr {$top - 0.5}] w $w l $l nx $n guard 0]
  set heads [lsort -real -index 0 [dict get $found xpolycontact]]
  set columns {}
  foreach h $heads {
    lassign [centre $h] hx hy
    dict lappend columns [format %.3f $hx] $h
  }
  foreach cx [lsort -real [dict keys $columns]] {
    set pair [lsort -real -index 1 [dict get $columns $cx]]
    lappend bottoms [lindex $pair 0]
    lappend tops [lindex $pair 1]
  }
  for {set i 0} {$i < $n - 1} {incr i} {
    set ends [expr {$i % 2 == 0 ? $tops : $bottoms}]
    lassign [lindex $ends $i] a b c d
    lassign [lindex $ends [expr {$i + 1}]] e f g h
    rect metal1 [expr {$a + 0.05}] [expr {$b + 0.06}] [expr {$g - 0.05}] [expr {$d - 0.06}]
  }
  foreach net [list $from $to] head [list [lindex $bottoms 0] [lindex $bottoms end]] {
    lassign [centre $head] hx hy
    via1 $hx $hy
    stub $row $net $hx $hy
  }
  lassign [lindex [dict get $found fixed] 0] fx0 fy0 fx1 fy1
  return [expr {$fx1 + 0.5}]
}

# Both plates come out at the bottom: the bottom plate through a metal3 tab, the top plate
# through a metal4 tab beside the plate and down through via3 and via2.
proc capacitor {row x top name w l top_net bottom_net} {
  set found [generate $name cap_mim_m3_1 [expr {$x + 2.8}] [expr {$top - 0.5}] w $w l $l]
  lassign [bounds [dict get $found metal3]] mx0 my0 mx1 my1
  lassign [bounds [dict get $found mimcapcontact]] cx0 cy0 cx1 cy1
  set xb [expr {$mx1 - 1.0}]
  rect metal3 [expr {$xb - 0.3}] [expr {$my0 - 1.2}] [expr {$xb + 0.3}] $my0
  via2 $xb [expr {$my0 - 0.9}]
  stub $row $bottom_net $xb [expr {$my0 - 0.9}]
  set xt [expr {$mx0 - 2.0}]
  rect metal4 $xt $cy0 $cx0 [expr {$cy0 + 1.0}]
  rect metal4 [expr {$xt - 0.3}] [expr {$cy0 - 0.2}] [expr {$xt + 0.3}] [expr {$cy0 + 1.0}]
  via3 $xt $cy0
  rect metal3 [expr {$xt - 0.3}] [expr {$cy0 - 1.2}] [expr {$xt + 0.3}] [expr {$cy0 + 0.2}]
  via2 $xt [expr {$cy0 - 0.9}]
  stub $row $top_net $xt [expr {$cy0 - 0.9}]
  lassign [lindex [dict get $found fixed] 0] fx0 fy0 fx1 fy1
  return [expr {$fx1 + 0.5}]
}

# ROWS UNDER THE ARRAY
proc place_groups {row x top groups} {
  global device_gap
  foreach {name model w l source body pattern letters} $groups {
    set x [expr {[mos_group $row $x $top $name $model $w $l $source $body $pattern $letters] + $device_gap}]
  }
  return $x
}

proc ota_subset {names} {
  global ota_groups
  set out {}
  foreach {name model w l source body pattern letters} $ota_groups {
    if {$name in $names} { lappend out $name $model $w $l $source $body $pattern $letters }
  }
  return $out
}

# DRAWING
load integ1 -silent
drc off
box 0 0 0 0
set stubs [dict create]

# ARRAY ROW
set columns [expr {2 * $dummies + [llength $rin_columns] / 2 + 2 * $units * $units}]
set found [generate array res_high_po_0p69 0 0 w 0.69 l $segment_l nx $columns guard 0]
set heads {}
foreach h [dict get $found xpolycontact] { dict lappend heads [format %.3f [lindex [centre $h] 0]] $h }
set column_x [lsort -real [dict keys $heads]]
lassign [lindex [dict get $found fixed] 0] ax0 ay0 ax1 ay1

proc head {column end} {
  global heads column_x
  set pair [lsort -real -index 1 [dict get $heads [lindex $column_x $column]]]
  return [centre [lindex $pair [expr {$end eq "top" ? 1 : 0}]]]
}

proc connect {column end net} {
  lassign [head $column $end] x y
  via1 $x $y
  stub [expr {$end eq "top" ? "array_top" : 0}] $net $x $y
}

for {set i 0} {$i < $dummies} {incr i} {
  foreach column [list $i [expr {$columns - 1 - $i}]] { connect $column top vss; connect $column bottom vss }
}
set column $dummies
foreach {side range} $rin_columns {
  connect $column top [expr {$range eq "hi" ? "bhi$side" : "blo$side"}]
  connect $column bottom vin$side
  incr column
}
set first $column
for {set block 0} {$block < $units} {incr block} {
  set shift [expr {(7 * $block) % $units}]
  for {set slot 0} {$slot < $units} {incr slot} {
    set unit [expr {($slot - $shift + $units) % $units}]
    set order [expr {$block % 2 ? {n p} : {p n}}]
    foreach leg $order offset {0 1} {
      set column [expr {$first + 2 * $units * $block + 2 * $slot + $offset}]
      # segment k joins node k (nearer the virtual ground) to node k + 1
      set near [expr {$block == 0 ? "vg$leg" : "u${unit}${leg}_$block"}]
      set far [expr {$block == $units - 1 ? "leg$leg$unit" : "u${unit}${leg}_[expr {$block + 1}]"}]
      if {$block % 2 == 0} { connect $column top $near; connect $column bottom $far } else { connect $column bottom $near; connect $column top $far }
    }
  }
}

# Each common-mode loop sits in one row, so that its slow diode nodes (dc1, dr1, vc1, dc2, vc2)
# stay on short tracks. Trunk sides are fixed before any channel is drawn, since every track
# runs to its trunk.
set xright [expr {$ax1 + 3.0}]
set rows [list \
  [concat [rin_groups p] [rin_groups n] [ota_subset {ff m9 m17}]] \
  [ota_subset {in cm1 cm1r m15 m16 m7 mbc}] \
  [ota_subset {mb fb fc cm2 m26 m27}] \
  [ota_subset {casa1 casb1 casb2 casa2 snka1 snkb1 snkb2 snka2 outa1 outb1 outb2 outa2}]]
for {set unit 0} {$unit < $units} {incr unit} { lappend driver_rows([expr {$unit < 8 ? 0 : 1}]) {*}[driver_groups $unit] }

# nets of each channel, for the trunks
set where [dict create]
foreach s [dict get $stubs 0] { dict set where [lindex $s 0] 0 1 }
foreach s [dict get $stubs array_top] { dict set where [lindex $s 0] array_top 1 }
set r 1
foreach groups $rows {
  set all $groups
  if {[info exists driver_rows([expr {$r - 1}])]} { lappend all {*}$driver_rows([expr {$r - 1}]) }
  foreach {name model w l source body pattern letters} $all {
    foreach net [list $source $body] { dict set where $net $r 1 }
    foreach {letter gate drain} $letters { dict set where $gate $r 1; dict set where $drain $r 1 }
  }
  incr r
}
foreach {name device w l n from to} $ota_resistors { dict set where $from $r 1; dict set where $to $r 1 }
foreach {name w l top bottom} $ota_capacitors { dict set where $top $r 1; dict set where $bottom $r 1 }
set left 0
set right 0
set order [concat vgp vss vgn [lsort [dict keys $where]]]
set seen {}
foreach net $order {
  if {$net in $seen || ![dict exists $where $net]} continue
  lappend seen $net
  set channels [dict get $where $net]
  if {[dict size $channels] < 2 && $net ni $ports} continue
  if {$net in $right_nets} {
    set trunk_x($net) [expr {$xright + $right * $trunk_pitch}]
    incr right
  }
  if {$net ni $right_nets || $net eq "vss"} {
    set trunk_x($net) [concat [expr {-3.0 - $left * $trunk_pitch}] [expr {[info exists trunk_x($net)] ? $trunk_x($net) : ""}]]
    incr left
  }
}

# Over the array the p legs keep the rows on one side and the n legs on the other, with a row
# left empty between them, because coupling between legs in antiphase counts double on the
# virtual grounds.
set leg_rows [dict create]
for {set unit 0} {$unit < $units} {incr unit} {
  dict set leg_rows legp$unit $unit
  dict set leg_rows legn$unit [expr {$units + 1 + $unit}]
  for {set k 1} {$k < $units} {incr k} {
    dict set leg_rows u${unit}p_$k $unit
    dict set leg_rows u${unit}n_$k [expr {$units + 1 + $unit}]
  }
}
channel array_top [expr {$ay1 + 0.5}] 1 $array_pitch $leg_rows
set top [channel 0 [expr {$ay0 - 0.5}] -1 $array_pitch $leg_rows]
set top [expr {$top - $row_gap}]

# DEVICE ROWS
set r 1
foreach groups $rows {
  set end [place_groups $r 0 $top $groups]
  if {[info exists driver_rows([expr {$r - 1}])]} {
    set start [expr {$ax1 - 178.0}]
    if {$end > $start - 2.0} { error "row $r reaches $end, into the drivers at $start" }
    set end [place_groups $r $start $top $driver_rows([expr {$r - 1}])]
    if {$end > $xright - 1.0} { error "driver row ends at $end, past the trunks at $xright" }
  }
  set lowest $top
  foreach s [dict get $stubs $r] { set lowest [expr {min($lowest, [lindex $s 2])}] }
  set top [expr {[channel $r [expr {$lowest - 2.0}] -1] - $row_gap}]
  incr r
}

# PASSIVES ROW
set x 0
foreach {name device w l n from to} $ota_resistors {
  set x [expr {[res_string $r $x $top $name $device $w $l $n $from $to] + $device_gap + 1.0}]
}
foreach {name w l top_net bottom_net} $ota_capacitors {
  set x [expr {[capacitor $r $x $top $name $w $l $top_net $bottom_net] + $device_gap + 1.0}]
}
set lowest $top
foreach s [dict get $stubs $r] { set lowest [expr {min($lowest, [lindex $s 2])}] }
channel $r [expr {$lowest - 2.0}] -1

# TRUNKS AND LABELS
foreach net [array names trunk_x] {
  set ys [lmap t $tracks($net) { lindex $t 0 }]
  set y0 [tcl::mathfunc::min {*}$ys]
  set y1 [tcl::mathfunc::max {*}$ys]
  foreach x $trunk_x($net) {
    wire2 $x [expr {$y0 - 0.2}] [expr {$y1 + 0.2}]
    foreach y $ys { via2 $x $y }
  }
  if {$net in $ports} {
    set x [lindex $trunk_x($net) 0]
    box [u [expr {$x - 0.1}]] [u [expr {$y1 - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y1 + 0.1}]]
    label $net c metal2
  }
}
foreach net $probed {
  lassign [lindex $tracks($net) 0] y a b
  box [u [expr {$a - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$a + 0.1}]] [u [expr {$y + 0.1}]]
  label xota_$net c metal3
}
select top cell
puts "integ1 [box width] x [box height] internal units"
writeall force
quit -noprompt
