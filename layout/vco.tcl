# delay cell
set delay_diode_w 6      ;# M1, M4: diode loads, lvt so the current holds over temperature
set delay_diode_nf 4
set delay_bias_w 12      ;# M2, M3: twice the diode, each node reaches vdd within a half period
set delay_bias_nf 8
set delay_load_l 0.35
set delay_pair_w 12      ;# M5, M6: 2.4 times the gate area of a 5 um pair, for phase spacing
set delay_pair_nf 6
set delay_pair_l 0.15    ;# minimum length, 0.3 um costs a quarter of the speed at ss
set delay_tail_w 1.2     ;# M7: one unit of the tail
set delay_tail_m 40      ;# 0.65 mA at mid-window (tt)
set delay_tail_l 0.5

# band bank
set band_unit_w 4.4         ;# 41 fF unit, a 4.4 um MIM square
set band_unit_l 4.4
set band_switch_w 8         ;# r_on c_u = 7 ps at ss, in two 4 um fingers
set band_switch_nf 2
set band_switch_l 0.15
set band_pull_w 0.42        ;# minimum, opens the pull-up while the switch is on
set band_pull_l 0.15
set band_res_w 0.35         ;# holds the open bottom plate at vdd through 0.3 to 0.4 MOhm
set band_res_l 50

# phase buffer
set phase_buffer_res_w 1         ;# about 2 kOhm of degeneration lowers the mirror offset
set phase_buffer_res_l 5         ;# 5 kOhm let the latch hold ya at 4 GHz (ff, -40 C)
set phase_buffer_mirror_w 4      ;# lvt mirror keeps the diode drop near 0.8 V at 1.71 V
set phase_buffer_mirror_l 0.35
set phase_buffer_pair_w 3        ;# 1.5 um2 a device gives 2.7 mV sigma at about 21 fF
set phase_buffer_pair_l 0.5
set phase_buffer_tail_w 1.5      ;# triode tail with its gate on vdd, 110 uA (tt)
set phase_buffer_tail_l 1
set phase_buffer_outp_w 4        ;# trip point matched at a light load on x
set phase_buffer_outp_l 0.15
set phase_buffer_outn_w 3        ;# L 0.25 keeps the area-scaled offset of a short nfet down
set phase_buffer_outn_l 0.25
set phase_buffer_latch_p_w 2     ;# cross-coupled pair, chain input and the dummy on yb
set phase_buffer_latch_n_w 1
set phase_buffer_drive_p_w 5     ;# fanout about 2.5
set phase_buffer_drive_n_w 2
set phase_buffer_final_p_w 4     ;# three of each drive the 54 fF lane and the feed inverter
set phase_buffer_final_n_w 2.5   ;# 2.5 um nfet centres the duty cycle
set phase_buffer_final_m 3
set phase_buffer_logic_l 0.15

# feed inverter
set feed_pfet_w 1.68  ;# twice the nfet, a wider one loads ph0 more than div2 allows at top speed
set feed_pfet_l 0.15  ;# minimum length
set feed_nfet_w 0.84  ;# smallest that clocks div2 at 3.1 GHz (tt)
set feed_nfet_l 0.15  ;# minimum length

# floorplan
set wire_w 0.3
set rail_w 0.8
set row_gap 2.0
set bank_gap 3.0
set bank_sep 1.0
set bus_space 0.4
set bus_margin 1.2
set strap_w 2.0
set buffer_offset 2.0

# sub-cell outlines and pins, cell coordinates in um
set size(delay_cell) {13.8 19.13}
set size(band_bank) {12.92 64.1}
set size(phase_buffer) {20 23.6}
set size(feed_inverter) {2.6 7.22}
set pin(delay_cell,inp) 8.7
set pin(delay_cell,inn) 5.1
set pin(delay_cell,outp) 3.9
set pin(delay_cell,outn) 9.9
set pin(delay_cell,top_outp) 0.4
set pin(delay_cell,top_outn) 13.4
set pin(delay_cell,vbp) {15.495 15.755}
set pin(delay_cell,vbn) {2.68 2.94}
set pin(delay_cell,shields) {2.105 2.365 3.255 3.515 14.575 14.835 16.415 16.675}
set pin_reach 0.26
set pin(band_bank,node) 8.7
set pin(band_bank,b2) {62.6 62.9}
set pin(band_bank,b1) {62.0 62.3}
set pin(band_bank,b0) {61.4 61.7}
set pin(phase_buffer,inp) 1.9
set pin(phase_buffer,inn) 18.1
set pin(phase_buffer,out) 12.2
set pin(feed_inverter,in) 1.85
set pin(feed_inverter,out) 0.86

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

proc vline {layer x y1 y2} {
  set half [expr {$::wire_w / 2.0}]
  rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2} {
  set half [expr {$::wire_w / 2.0}]
  rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc square {layer x y side} {
  set half [expr {$side / 2.0}]
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via2_at {x y} {
  square metal2 $x $y 0.42
  square metal3 $x $y 0.42
  square via2 $x $y 0.28
}

proc pin_label {name layer x1 y1 x2 y2 number} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  label $name c $layer
  port make $number
}

# places a cell with its origin at (x, y); flip h mirrors it left to right in place
proc place {cell name x y {flip ""}} {
  lassign $::outline($cell) bx1 by1 bx2 by2
  lassign $::size($cell) width height
  if {$flip eq "h"} {
    set llx [expr {$x + $width - $bx2}]
  } else {
    set llx [expr {$x + $bx1}]
  }
  set lly [expr {$y + $by1}]
  box [um $llx] [um $lly] [um $llx] [um $lly]
  if {$flip eq ""} { getcell $cell } else { getcell $cell $flip }
  identify $name
}

proc draw_vco {} {
  global size pin pin_reach wire_w rail_w row_gap bank_gap bank_sep bus_space bus_margin strap_w buffer_offset
  units microns
  foreach cell {delay_cell band_bank phase_buffer feed_inverter} {
    load $cell
    select top cell
    set ::outline($cell) [box values]
  }
  units default
  load vco -force
  box -1000um -1000um 1000um 1000um
  select area
  delete

  lassign $size(delay_cell) delay_w delay_h
  lassign $size(band_bank) bank_w bank_h
  lassign $size(phase_buffer) buffer_w buffer_h
  lassign $size(feed_inverter) feed_w feed_h
  set pitch [expr {max($delay_w, 2 * $bank_w + $bank_sep, 2 * $buffer_w)}]
  set width [expr {4 * $pitch}]

  # rows from the bottom
  set feed_y 0.0
  set buffer_y [expr {$feed_h + $row_gap}]
  set bus_y [expr {$buffer_y + $buffer_h + $bus_margin}]
  set track_pitch [expr {2 * ($wire_w + $bus_space)}]
  set bus_top [expr {$bus_y + 8 * $track_pitch + $wire_w}]
  set delay_y [expr {$bus_top + $bus_margin}]
  set bank_y [expr {$delay_y + $delay_h + $bank_gap}]
  set top [expr {$bank_y + $bank_h}]

  # ring nodes on the bus, one track each between vss shields
  set nodes {s0p s0n s1p s1n s2p s2n s3p s3n}
  for {set j 0} {$j < 8} {incr j} {
    set track_y([lindex $nodes $j]) [expr {$bus_y + (7 - $j) * $track_pitch + $wire_w + $bus_space}]
  }

  # cells
  set bus_x {}
  set bank_left {}
  set bank_right {}
  for {set k 0} {$k < 4} {incr k} {
    set x [expr {$k * $pitch}]
    set centre [expr {$x + $pitch / 2.0}]
    set prev [expr {($k + 3) % 4}]
    set delay_x [expr {$centre - $delay_w / 2.0}]
    place delay_cell xd$k $delay_x $delay_y
    place band_bank xb${k}p [expr {$centre - $bank_sep / 2.0 - $bank_w}] $bank_y h
    place band_bank xb${k}n [expr {$centre + $bank_sep / 2.0}] $bank_y
    lappend bank_left [expr {$centre - $bank_sep / 2.0 - $bank_w}] [expr {$centre + $bank_sep / 2.0}]
    lappend bank_right [expr {$centre - $bank_sep / 2.0}] [expr {$centre + $bank_sep / 2.0 + $bank_w}]
    foreach {buffer half} [list $k 0 [expr {$k + 4}] 1] {
      set buffer_x($buffer) [expr {$x + $half * $pitch / 2.0 + $buffer_offset}]
      place phase_buffer xbuf$buffer $buffer_x($buffer) $buffer_y
      set phase_x($buffer) [expr {$buffer_x($buffer) + $pin(phase_buffer,out)}]
      set feed_name [expr {$buffer == 0 ? "xfeed" : "xdummy$buffer"}]
      set feed_x($buffer) [expr {$phase_x($buffer) - $pin(feed_inverter,in)}]
      place feed_inverter $feed_name $feed_x($buffer) $feed_y
    }

    # delay cell inputs and outputs down to their tracks
    if {$k == 0} {
      set inputs {s3n s3p}
    } else {
      set inputs [list s${prev}p s${prev}n]
    }
    foreach term {inp inn outp outn} node [concat $inputs s${k}p s${k}n] {
      set px [expr {$delay_x + $pin(delay_cell,$term)}]
      vline metal2 $px [expr {$bus_y + $wire_w / 2.0}] [expr {$delay_y + $pin_reach}]
      via2_at $px [expr {$track_y($node) + $wire_w / 2.0}]
      lappend bus_x $px
    }

    # phase buffer inputs up to their tracks
    foreach buffer [list $k [expr {$k + 4}]] first [list s${k}p s${k}n] second [list s${k}n s${k}p] {
      foreach term {inp inn} node [list $first $second] {
        set px [expr {$buffer_x($buffer) + $pin(phase_buffer,$term)}]
        vline metal2 $px [expr {$buffer_y + $buffer_h - 0.5}] [expr {$bus_top - $wire_w / 2.0}]
        via2_at $px [expr {$track_y($node) + $wire_w / 2.0}]
        lappend bus_x $px
      }
    }

    # outputs up to the banks, mirrored about the column centre
    set jog_y [expr {$delay_y + $delay_h + $bank_gap / 2.0}]
    foreach side {p n} term {top_outp top_outn} node_x [list \
        [expr {$centre - $bank_sep / 2.0 - $pin(band_bank,node)}] \
        [expr {$centre + $bank_sep / 2.0 + $pin(band_bank,node)}]] {
      set px [expr {$delay_x + $pin(delay_cell,$term)}]
      vline metal2 $px [expr {$delay_y + $delay_h - $pin_reach}] [expr {$jog_y + $wire_w / 2.0}]
      hline metal2 $jog_y [expr {min($px, $node_x) - $wire_w / 2.0}] [expr {max($px, $node_x) + $wire_w / 2.0}]
      vline metal2 $node_x [expr {$jog_y - $wire_w / 2.0}] [expr {$bank_y + 0.5}]
    }
  }

  # tracks, shields and node labels
  set track_x1 [expr {[tcl::mathfunc::min {*}$bus_x] - 0.5}]
  set track_x2 [expr {[tcl::mathfunc::max {*}$bus_x] + 0.5}]
  for {set i 0} {$i <= 8} {incr i} {
    set y [expr {$bus_y + $i * $track_pitch}]
    rect metal3 [expr {-2 * $strap_w}] $y [expr {$width + 2 * $strap_w}] [expr {$y + $wire_w}]
  }
  foreach node $nodes {
    set y $track_y($node)
    rect metal3 $track_x1 $y $track_x2 [expr {$y + $wire_w}]
    box [um $track_x1] [um $y] [um [expr {$track_x1 + $wire_w}]] [um [expr {$y + $wire_w}]]
    label $node c metal3
  }

  # phase outputs to the bottom edge over the feed inverters
  for {set buffer 0} {$buffer < 8} {incr buffer} {
    set px $phase_x($buffer)
    set gap_y [expr {$feed_h + $row_gap / 2.0}]
    vline metal2 $px [expr {$feed_h - $pin_reach}] [expr {$buffer_y + $pin_reach}]
    via2_at $px $gap_y
    vline metal3 $px 0 $gap_y
  }

  # supply straps at both ends, joined to every row's rails
  set vss_x [list [expr {-2 * $strap_w}] [expr {$width + $strap_w}]]
  set vdd_x [list [expr {-3.5 * $strap_w}] [expr {$width + 2.5 * $strap_w}]]
  set left [expr {-3.5 * $strap_w}]
  set right [expr {$width + 3.5 * $strap_w}]
  foreach x $vss_x { rect metal3 $x 0 [expr {$x + $strap_w}] $top }
  foreach x $vdd_x { rect metal3 $x 0 [expr {$x + $strap_w}] $top }
  foreach {y h} [list $feed_y $feed_h $buffer_y $buffer_h $delay_y $delay_h $bank_y $bank_h] {
    foreach rail_y [list $y [expr {$y + $h - $rail_w}]] straps [list $vss_x $vdd_x] {
      rect metal1 $left $rail_y $right [expr {$rail_y + $rail_w}]
      foreach x $straps {
        set x1 [expr {$x + 0.2}]
        set x2 [expr {$x + $strap_w - 0.2}]
        rect metal2 $x1 $rail_y $x2 [expr {$rail_y + $rail_w}]
        rect via1 [expr {$x1 + 0.1}] [expr {$rail_y + 0.1}] [expr {$x2 - 0.1}] [expr {$rail_y + $rail_w - 0.1}]
        rect via2 [expr {$x1 + 0.1}] [expr {$rail_y + 0.1}] [expr {$x2 - 0.1}] [expr {$rail_y + $rail_w - 0.1}]
      }
    }
  }

  # bias and band straps along their rows, out to the left end
  set port_x [expr {$left - 2.0}]
  set delay_end [expr {3 * $pitch + ($pitch + $delay_w) / 2.0}]
  foreach {y1 y2} [concat $pin(delay_cell,vbp) $pin(delay_cell,vbn) $pin(delay_cell,shields)] {
    rect metal2 $port_x [expr {$delay_y + $y1}] $delay_end [expr {$delay_y + $y2}]
  }
  foreach term {b2 b1 b0} {
    lassign $pin(band_bank,$term) y1 y2
    set x1 $port_x
    foreach x2 $bank_left x3 $bank_right {
      rect metal2 $x1 [expr {$bank_y + $y1}] $x2 [expr {$bank_y + $y2}]
      set x1 $x3
    }
  }

  # ports in the schematic's order
  set number 1
  foreach {term cell y0} [list vbp delay_cell $delay_y vbn delay_cell $delay_y \
      b2 band_bank $bank_y b1 band_bank $bank_y b0 band_bank $bank_y] {
    lassign $pin($cell,$term) y1 y2
    pin_label $term metal2 $port_x [expr {$y0 + $y1}] [expr {$port_x + 0.5}] [expr {$y0 + $y2}] $number
    incr number
  }
  for {set buffer 0} {$buffer < 8} {incr buffer} {
    set px $phase_x($buffer)
    pin_label ph$buffer metal3 [expr {$px - $wire_w / 2.0}] 0 [expr {$px + $wire_w / 2.0}] 0.5 $number
    incr number
  }
  set px [expr {$feed_x(0) + $pin(feed_inverter,out)}]
  pin_label div_in metal2 [expr {$px - 0.13}] 0 [expr {$px + 0.13}] $pin_reach $number
  incr number
  set x [lindex $vdd_x 0]
  pin_label vdd metal3 $x [expr {$top - 1}] [expr {$x + $strap_w}] $top $number
  incr number
  set x [lindex $vss_x 0]
  pin_label vss metal3 $x [expr {$top - 1}] [expr {$x + $strap_w}] $top $number

  set here [pwd]
  cd build/layout
  save vco
  gds write vco.gds
  cd $here
}

# shared drawing helpers, coordinates in um on the 5 nm grid
proc cell_grid {value} {
    expr {round($value * 200) / 200.0}
}

proc cell_rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum [cell_grid $value]]
    }
    box {*}$corners
    paint $layer
}

# via1 between a met1 stripe and a horizontal met2 track; the met1 patch is
# longer along y (stripes) or along x (gate pads, whose stripes end close by)
proc cell_via1 {x y {along y}} {
    set x [cell_grid $x]
    set y [cell_grid $y]
    if {$along eq "y"} {
        cell_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        cell_rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    cell_rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    cell_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# the kit's device with its guard ring centred at (x, y); returns its bounding box
proc cell_device {name device x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [sky130::getbox] x1 y1 x2 y2
    set dx [cell_grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [cell_grid [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select cell $name
    set bbox [sky130::getbox]
    select clear
    return $bbox
}

proc cell_pin {name layer x1 y1 x2 y2 index} {
    cell_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# how far the kit's device sits below its guard ring's centre when its gate
# is contacted on one side only
proc cell_core_offset {g2pc topc botc} {
    set top [expr {$topc ? $g2pc + 0.165 : 0.13}]
    set bottom [expr {$botc ? $g2pc + 0.165 : 0.13}]
    expr {($top - $bottom) / 2.0}
}

# finger pitch of the kit's devices, from gate length
proc cell_pitch {l} {
    expr {max($l, 0.19) + 0.29}
}

proc draw_delay_cell {} {
    global delay_diode_w delay_diode_nf delay_bias_w delay_bias_nf delay_load_l
    global delay_pair_w delay_pair_nf delay_pair_l delay_tail_w delay_tail_m delay_tail_l
    load delay_cell -force
    snap internal

    # a stale copy on disk is cleared, so the cell is drawn afresh
    box -100um -100um 100um 100um
    select area
    delete

    # unit patterns: the loads in two rows that are each other's mirror image,
    # the pair interdigitated (p drives outp, n drives outn)
    set load_rows {{c d b c a b} {b a c b d c}}
    set pair_units {p n n p p n}
    set tail_rows 4
    if {$delay_diode_nf != 4 || $delay_bias_nf != 8 || $delay_pair_nf != 6 || $delay_tail_m % $tail_rows} {
        error "draw_delay_cell: the unit patterns do not fit the finger counts"
    }
    set load_w [expr {$delay_diode_w / double($delay_diode_nf)}]
    if {abs($delay_bias_w / double($delay_bias_nf) - $load_w) > 1e-6} {
        error "draw_delay_cell: diode and biased loads need the same finger width"
    }
    set pair_w [expr {$delay_pair_w / double($delay_pair_nf)}]

    # outline and side columns (offsets from the centre line)
    set width 13.8
    set xc [expr {$width / 2.0}]
    set rail 0.8
    set col1 5.5
    set col2 6.0
    set col3 6.5

    # tail: one array of rows, dummies at both ends, gates joined by poly between rows
    set tail_nf [expr {$delay_tail_m / $tail_rows + 2}]
    set tail_pitch [cell_pitch $delay_tail_l]
    set tail_pad [expr {$delay_tail_w / 2.0 + 0.275}]
    set tail_dy [expr {$delay_tail_w + 0.55}]
    set tail_guard [expr {$rail - 0.25}]
    set tail_row0 [expr {$tail_guard + 0.51 + $tail_pad}]
    set tail_y [expr {$tail_row0 + ($tail_rows - 1) * $tail_dy / 2.0}]
    cell_device tail sky130_fd_pr__nfet_01v8 $xc $tail_y w $delay_tail_w l $delay_tail_l \
        nf $tail_nf m $tail_rows poverlap 1 guard 1 viagb 100
    set tail_top_guard [expr {$tail_row0 + ($tail_rows - 1) * $tail_dy + $tail_pad + 0.51}]

    # input pair, sharing its lower guard side with the tail
    set pair_nf [expr {2 * $delay_pair_nf + 2}]
    set pair_pitch [cell_pitch $delay_pair_l]
    set pair_pad [expr {$pair_w / 2.0 + 0.275}]
    set pair_y [expr {$tail_top_guard + $pair_pad + 0.51}]
    cell_device pair sky130_fd_pr__nfet_01v8_lvt $xc $pair_y w $pair_w l $delay_pair_l \
        nf $pair_nf guard 1
    set pair_top_guard [expr {$pair_y + $pair_pad + 0.51}]

    # loads in two rows
    set load_nf [expr {$delay_diode_nf + $delay_bias_nf + 2}]
    set load_pitch [cell_pitch $delay_load_l]
    set load_pad [expr {$load_w / 2.0 + 0.32}]
    set load_dy [expr {$load_w + 2 * (0.32 + 0.165) + 0.21}]
    set load_row0 [expr {$pair_top_guard + 0.3 + 0.18 + 0.085 + 0.51 + $load_pad}]
    set load_row1 [expr {$load_row0 + $load_dy}]
    set load_y [expr {($load_row0 + $load_row1) / 2.0}]
    set load_box [cell_device loads sky130_fd_pr__pfet_01v8_lvt $xc $load_y w $load_w l $delay_load_l \
        nf $load_nf m 2 guard 1 viagt 100]
    set height [cell_grid [expr {$load_row1 + $load_pad + 0.115 + 0.14 + $rail + 0.04}]]
    set top_rail [expr {$height - $rail}]

    # rails and the well, full width so that cells abut
    cell_rect m1 0 0 $width $rail
    cell_rect m1 0 $top_rail $width $height
    cell_rect nwell 0 [lindex $load_box 1] $width $height

    # tail: dummy combs to vss
    set tail_s0 [expr {$xc - $tail_nf / 2.0 * $tail_pitch}]
    set tail_sn [expr {$xc + $tail_nf / 2.0 * $tail_pitch}]
    set tail_f0 [expr {$tail_s0 + $tail_pitch / 2.0}]
    set tail_fn [expr {$tail_sn - $tail_pitch / 2.0}]
    set pad_top [expr {$tail_row0 + ($tail_rows - 1) * $tail_dy + $tail_pad + 0.115}]
    cell_rect m1 [expr {$tail_s0 - 0.265}] [expr {$rail / 2.0}] [expr {$tail_s0 + 0.115}] $pad_top
    cell_rect m1 [expr {$tail_sn - 0.115}] [expr {$rail / 2.0}] [expr {$tail_sn + 0.265}] $pad_top
    for {set row 0} {$row <= $tail_rows} {incr row} {
        set y [expr {$tail_row0 - $tail_pad + $row * $tail_dy}]
        cell_rect m1 $tail_s0 [expr {$y - 0.115}] $tail_f0 [expr {$y + 0.115}]
        cell_rect m1 $tail_fn [expr {$y - 0.115}] $tail_sn [expr {$y + 0.115}]
    }

    # tail: sources and drains, one vss and one net1 track a row
    for {set row 0} {$row < $tail_rows} {incr row} {
        set y [expr {$tail_row0 + $row * $tail_dy}]
        if {$row % 2} {
            set y_vss [expr {$y - 0.3}]
            set y_net1 [expr {$y + 0.3}]
        } else {
            set y_vss [expr {$y + 0.3}]
            set y_net1 [expr {$y - 0.3}]
        }
        # the two vss tracks beside the vbn strap run the full width as its shield
        if {$row < 2} {
            cell_rect m2 0 [expr {$y_vss - 0.13}] $width [expr {$y_vss + 0.13}]
        } else {
            cell_rect m2 $tail_s0 [expr {$y_vss - 0.13}] $tail_sn [expr {$y_vss + 0.13}]
        }
        cell_rect m2 [expr {$xc - $col1}] [expr {$y_net1 - 0.13}] [expr {$xc + $col1}] [expr {$y_net1 + 0.13}]
        for {set k 0} {$k <= $tail_nf} {incr k} {
            set x [expr {$tail_s0 + $k * $tail_pitch}]
            if {$k % 2 || $k == 0 || $k == $tail_nf} {
                cell_via1 $x $y_vss
            } else {
                cell_via1 $x $y_net1
            }
        }
        cell_via1 [expr {$xc - $col1}] $y_net1
        cell_via1 [expr {$xc + $col1}] $y_net1
    }

    # tail: vbn strap on the gate contacts between the first two rows
    set y_vbn [expr {$tail_row0 + $tail_pad}]
    cell_rect m1 [expr {$tail_f0 + $tail_pitch - 0.23}] [expr {$y_vbn - 0.115}] \
        [expr {$tail_fn - $tail_pitch + 0.23}] [expr {$y_vbn + 0.115}]
    for {set k 1} {$k < $tail_nf - 1} {incr k} {
        cell_via1 [expr {$tail_f0 + $k * $tail_pitch}] $y_vbn x
    }
    cell_rect m2 0 [expr {$y_vbn - 0.13}] $width [expr {$y_vbn + 0.13}]

    # pair: finger and stripe positions
    set pair_s0 [expr {$xc - $pair_nf / 2.0 * $pair_pitch}]
    set pair_sn [expr {$xc + $pair_nf / 2.0 * $pair_pitch}]
    set pair_f0 [expr {$pair_s0 + $pair_pitch / 2.0}]
    set pair_fn [expr {$pair_sn - $pair_pitch / 2.0}]

    # pair: dummies tied to net1 (gate, both sides)
    set y1 [expr {$pair_y - $pair_w / 2.0}]
    cell_rect m1 [expr {$pair_s0 - 0.115}] [expr {$y1 - 0.39}] [expr {$pair_s0 + 0.115}] $y1
    cell_rect m1 [expr {$pair_s0 - 0.115}] [expr {$y1 - 0.39}] $pair_f0 [expr {$y1 - 0.16}]
    set y1 [expr {$pair_y + $pair_w / 2.0}]
    cell_rect m1 [expr {$pair_sn - 0.115}] $y1 [expr {$pair_sn + 0.115}] [expr {$y1 + 0.39}]
    cell_rect m1 $pair_fn [expr {$y1 + 0.16}] [expr {$pair_sn + 0.115}] [expr {$y1 + 0.39}]

    # pair: net1 on the sources and dummies, drains to outp and outn
    set y_net1 $pair_y
    set y_outp [expr {$pair_y + 0.45}]
    set y_outn [expr {$pair_y - 0.45}]
    cell_rect m2 [expr {$xc - $col1}] [expr {$y_net1 - 0.13}] [expr {$xc + $col1}] [expr {$y_net1 + 0.13}]
    for {set k 0} {$k <= $pair_nf} {incr k 2} {
        cell_via1 [expr {$pair_s0 + ($k == 0 ? 0 : $k - 1) * $pair_pitch}] $y_net1
    }
    for {set k 1} {$k < $pair_nf} {incr k 2} {
        cell_via1 [expr {$pair_s0 + $k * $pair_pitch}] $y_net1
    }
    cell_via1 [expr {$pair_sn}] $y_net1
    cell_via1 [expr {$xc - $col1}] $y_net1
    cell_via1 [expr {$xc + $col1}] $y_net1
    set p_right 0
    set n_left $width
    set j 0
    foreach unit $pair_units {
        set x [expr {$pair_s0 + (2 * $j + 2) * $pair_pitch}]
        if {$unit eq "p"} {
            cell_via1 $x $y_outp
            set p_right $x
        } else {
            cell_via1 $x $y_outn
            if {$x < $n_left} {set n_left $x}
        }
        incr j
    }
    cell_rect m2 [expr {$xc - $col3}] [expr {$y_outp - 0.13}] $p_right [expr {$y_outp + 0.13}]
    cell_rect m2 $n_left [expr {$y_outn - 0.13}] [expr {$xc + $col3}] [expr {$y_outn + 0.13}]
    cell_via1 [expr {$xc - $col3}] $y_outp
    cell_via1 [expr {$xc + $col3}] $y_outn

    # pair: gates; each unit has one finger contacted above and one below,
    # so inp and inn each get a near and a far track on both sides
    set top_near [expr {$pair_y + $pair_w / 2.0 + 0.305}]
    set top_far [expr {$top_near + 0.42}]
    set bottom_near [expr {$pair_y - $pair_w / 2.0 - 0.305}]
    set bottom_far [expr {$bottom_near - 0.42}]
    set inn_right 0
    set inp_left $width
    set j 0
    foreach unit $pair_units {
        set x_top [expr {$pair_f0 + (2 * $j + 1) * $pair_pitch}]
        set x_bottom [expr {$pair_f0 + (2 * $j + 2) * $pair_pitch}]
        if {$unit eq "n"} {
            cell_via1 $x_top $top_near
            cell_rect m1 [expr {$x_bottom - 0.13}] [expr {$bottom_far - 0.16}] [expr {$x_bottom + 0.13}] \
                [expr {$pair_y - $pair_w / 2.0 - 0.16}]
            cell_via1 $x_bottom $bottom_far
            if {$x_top < $inp_left} {set inp_left $x_top}
        } else {
            cell_rect m1 [expr {$x_top - 0.13}] [expr {$pair_y + $pair_w / 2.0 + 0.16}] [expr {$x_top + 0.13}] \
                [expr {$top_far + 0.16}]
            cell_via1 $x_top $top_far
            cell_via1 $x_bottom $bottom_near
            set inn_right $x_bottom
        }
        incr j
    }
    cell_rect m2 [expr {$inp_left - 0.16}] [expr {$top_near - 0.13}] [expr {$xc + $col2}] [expr {$top_near + 0.13}]
    cell_rect m2 [expr {$inp_left - 0.16}] [expr {$bottom_far - 0.13}] [expr {$xc + $col2}] [expr {$bottom_far + 0.13}]
    cell_rect m2 [expr {$xc - $col2}] [expr {$top_far - 0.13}] [expr {$inn_right + 0.16}] [expr {$top_far + 0.13}]
    cell_rect m2 [expr {$xc - $col2}] [expr {$bottom_near - 0.13}] [expr {$inn_right + 0.16}] [expr {$bottom_near + 0.13}]
    foreach y [list $top_near $bottom_far] {cell_via1 [expr {$xc + $col2}] $y}
    foreach y [list $top_far $bottom_near] {cell_via1 [expr {$xc - $col2}] $y}

    # loads: finger and stripe positions
    set load_s0 [expr {$xc - $load_nf / 2.0 * $load_pitch}]
    set load_sn [expr {$xc + $load_nf / 2.0 * $load_pitch}]
    set load_f0 [expr {$load_s0 + $load_pitch / 2.0}]
    set load_fn [expr {$load_sn - $load_pitch / 2.0}]

    # loads: dummy combs to vdd
    set y1 [expr {$load_row0 - $load_pad - 0.115}]
    cell_rect m1 [expr {$load_s0 - 0.265}] $y1 [expr {$load_s0 + 0.115}] $height
    cell_rect m1 [expr {$load_sn - 0.115}] $y1 [expr {$load_sn + 0.265}] $height
    foreach y [list [expr {$load_row0 - $load_pad}] [expr {$load_row0 + $load_pad}] \
                   [expr {$load_row1 - $load_pad}] [expr {$load_row1 + $load_pad}]] {
        cell_rect m1 $load_s0 [expr {$y - 0.115}] $load_f0 [expr {$y + 0.115}]
        cell_rect m1 $load_fn [expr {$y - 0.115}] $load_sn [expr {$y + 0.115}]
    }

    # loads: the kit's gate contacts alone are below the metal1 minimum area
    for {set k 1} {$k < $load_nf - 1} {incr k} {
        set x [expr {$load_f0 + $k * $load_pitch}]
        foreach y [list $load_row0 $load_row1] {
            cell_rect m1 [expr {$x - 0.155}] [expr {$y - $load_pad - 0.15}] [expr {$x + 0.155}] [expr {$y - $load_pad + 0.15}]
            cell_rect m1 [expr {$x - 0.155}] [expr {$y + $load_pad - 0.15}] [expr {$x + 0.155}] [expr {$y + $load_pad + 0.15}]
        }
    }

    # loads: tracks, vdd next to the vbp strap as its shield
    set tracks [list \
        [list [expr {$load_row0 + 0.42}] vdd] [list $load_row0 outp] [list [expr {$load_row0 - 0.42}] outn] \
        [list [expr {$load_row1 - 0.42}] vdd] [list $load_row1 outn] [list [expr {$load_row1 + 0.42}] outp]]
    foreach row {0 1} {
        set y_row [expr {$row ? $load_row1 : $load_row0}]
        set units [lindex $load_rows $row]
        foreach track [lrange $tracks [expr {3 * $row}] [expr {3 * $row + 2}]] {
            lassign $track y net
            set track_y($net) $y
        }
        cell_rect m2 0 [expr {$track_y(vdd) - 0.13}] $width [expr {$track_y(vdd) + 0.13}]
        for {set k 1} {$k < $load_nf} {incr k 2} {
            cell_via1 [expr {$load_s0 + $k * $load_pitch}] $track_y(vdd)
        }
        cell_via1 $load_s0 $track_y(vdd)
        cell_via1 $load_sn $track_y(vdd)
        set p_right 0
        set n_left $width
        set j 0
        foreach unit $units {
            set x [expr {$load_s0 + (2 * $j + 2) * $load_pitch}]
            if {$unit eq "c" || $unit eq "d"} {
                cell_via1 $x $track_y(outp)
                set p_right $x
            } else {
                cell_via1 $x $track_y(outn)
                if {$x < $n_left} {set n_left $x}
            }

            # diode loads: gate to drain on the outer gate contacts
            if {$unit eq "a" || $unit eq "d"} {
                set x1 [expr {$load_f0 + (2 * $j + 1) * $load_pitch - 0.155}]
                set x2 [expr {$load_f0 + (2 * $j + 2) * $load_pitch + 0.155}]
                if {$row == 0} {
                    set y_pad [expr {$y_row - $load_pad}]
                    cell_rect m1 [expr {$x - 0.115}] [expr {$y_pad}] [expr {$x + 0.115}] [expr {$y_row - $load_w / 2.0}]
                } else {
                    set y_pad [expr {$y_row + $load_pad}]
                    cell_rect m1 [expr {$x - 0.115}] [expr {$y_row + $load_w / 2.0}] [expr {$x + 0.115}] $y_pad
                }
                cell_rect m1 $x1 [expr {$y_pad - 0.15}] $x2 [expr {$y_pad + 0.15}]
            }
            incr j
        }
        cell_rect m2 [expr {$xc - $col3}] [expr {$track_y(outp) - 0.13}] $p_right [expr {$track_y(outp) + 0.13}]
        cell_rect m2 $n_left [expr {$track_y(outn) - 0.13}] [expr {$xc + $col3}] [expr {$track_y(outn) + 0.13}]
        cell_via1 [expr {$xc - $col3}] $track_y(outp)
        cell_via1 [expr {$xc + $col3}] $track_y(outn)
    }

    # loads: biased gates joined across the rows onto the vbp strap
    set y_vbp $load_y
    set j 0
    foreach lower [lindex $load_rows 0] upper [lindex $load_rows 1] {
        if {$lower in {b c} && $upper in {b c}} {
            set x1 [expr {$load_f0 + (2 * $j + 1) * $load_pitch - 0.155}]
            set x2 [expr {$load_f0 + (2 * $j + 2) * $load_pitch + 0.155}]
            cell_rect m1 $x1 [expr {$load_row0 + $load_pad - 0.15}] $x2 [expr {$load_row1 - $load_pad + 0.15}]
            cell_via1 [expr {($x1 + $x2) / 2.0}] $y_vbp x
        }
        incr j
    }
    cell_rect m2 0 [expr {$y_vbp - 0.13}] $width [expr {$y_vbp + 0.13}]

    # side columns: net1 between tail and pair, the inputs, the outputs
    set y_pin_via 1.12
    set y_top_via [expr {$top_rail - 0.14 - 0.16}]
    foreach side {-1 1} {
        set x [expr {$xc + $side * $col1}]
        cell_rect m1 [expr {$x - 0.15}] [expr {$tail_row0 - 0.3 - 0.16}] [expr {$x + 0.15}] [expr {$pair_y + 0.16}]
        set x [expr {$xc + $side * $col2}]
        cell_rect m1 [expr {$x - 0.15}] [expr {$y_pin_via - 0.16}] [expr {$x + 0.15}] [expr {$top_far + 0.16}]
        cell_via1 $x $y_pin_via
        set x [expr {$xc + $side * $col3}]
        cell_rect m1 [expr {$x - 0.15}] [expr {$y_pin_via - 0.16}] [expr {$x + 0.15}] [expr {$y_top_via + 0.16}]
        cell_via1 $x $y_pin_via
        cell_via1 $x $y_top_via
        cell_rect m2 [expr {$x - 0.13}] $y_top_via [expr {$x + 0.13}] $height
    }

    # bottom pins: inputs 1.8 um and outputs 3 um either side of the centre line
    foreach side {-1 1} {
        set x_in [expr {$xc + $side * 1.8}]
        set x_out [expr {$xc + $side * 3.0}]
        set x2 [expr {$xc + $side * $col2}]
        set x3 [expr {$xc + $side * $col3}]
        cell_rect m2 [expr {$x2 - 0.13}] 0.47 [expr {$x2 + 0.13}] $y_pin_via
        cell_rect m2 [expr {min($x2, $x_in) - 0.13}] 0.47 [expr {max($x2, $x_in) + 0.13}] 0.73
        cell_rect m2 [expr {$x_in - 0.13}] 0 [expr {$x_in + 0.13}] 0.73
        cell_rect m2 [expr {$x3 - 0.13}] 0.07 [expr {$x3 + 0.13}] $y_pin_via
        cell_rect m2 [expr {min($x3, $x_out) - 0.13}] 0.07 [expr {max($x3, $x_out) + 0.13}] 0.33
        cell_rect m2 [expr {$x_out - 0.13}] 0 [expr {$x_out + 0.13}] 0.33
    }

    # ports in the schematic's order
    cell_pin inp m2 [expr {$xc + 1.8 - 0.13}] 0 [expr {$xc + 1.8 + 0.13}] 0.26 1
    cell_pin inn m2 [expr {$xc - 1.8 - 0.13}] 0 [expr {$xc - 1.8 + 0.13}] 0.26 2
    cell_pin outp m2 [expr {$xc - 3.0 - 0.13}] 0 [expr {$xc - 3.0 + 0.13}] 0.26 3
    cell_pin outn m2 [expr {$xc + 3.0 - 0.13}] 0 [expr {$xc + 3.0 + 0.13}] 0.26 4
    cell_pin outp m2 [expr {$xc - $col3 - 0.13}] [expr {$height - 0.26}] [expr {$xc - $col3 + 0.13}] $height 3
    cell_pin outn m2 [expr {$xc + $col3 - 0.13}] [expr {$height - 0.26}] [expr {$xc + $col3 + 0.13}] $height 4
    cell_pin vbp m2 0 [expr {$y_vbp - 0.13}] 0.26 [expr {$y_vbp + 0.13}] 5
    cell_pin vbn m2 0 [expr {$y_vbn - 0.13}] 0.26 [expr {$y_vbn + 0.13}] 6
    cell_pin vdd m1 0 $top_rail $width $height 7
    cell_pin vss m1 0 0 $width $rail 8

    select top cell
    save delay_cell
}

proc draw_band_bank {} {
    global band_unit_w band_unit_l band_switch_w band_switch_nf band_switch_l
    global band_pull_w band_pull_l band_res_w band_res_l

    load band_bank -force
    box values 0 0 0 0

    set rect {{layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }}
    set place {{device name x y args} {
        box position ${x}um ${y}um
        box size 0 0
        magic::gencell sky130::$device $name {*}$args
    }}

    # column of nine units, one switch beside each, dummies at both ends
    set bits {dummy 2 1 2 0 2 1 2 dummy}
    set pitch 6.2
    set y0 3.2
    set x_unit 1.5
    set x_switch [expr {$x_unit + 5.35}]
    set x_tap 7.8
    set index 0
    foreach net {b0 b1 b2 bottom0 bottom1 bottom2 vdd} {
        set spine($net) [expr {8.7 + $index * 0.62}]
        incr index
    }
    set width [expr {$spine(vdd) + 0.5}]
    set column_top [expr {$y0 + 8 * $pitch + 4.8}]

    # spine extents, widened as rows and pull-ups attach
    foreach net [array names spine] {
        set low($net) 1e9
        set high($net) -1e9
    }

    set finger_w [expr {double($band_switch_w) / $band_switch_nf}]
    set row 0
    foreach bit $bits {
        set y [expr {$y0 + $row * $pitch}]
        set c [expr {$y + 2.4}]
        apply $place sky130_fd_pr__cap_mim_m3_1 unit$row $x_unit $y \
            w $band_unit_w l $band_unit_l
        apply $place sky130_fd_pr__nfet_01v8 switch$row \
            [expr {$x_switch - 0.625}] [expr {$c - 2.44}] \
            w $finger_w l $band_switch_l nf $band_switch_nf guard 0

        # drain up to the bottom plate
        set xs $x_switch
        apply $rect metal1 [expr {$xs - 0.16}] [expr {$c - 1.0}] [expr {$xs + 0.16}] [expr {$c + 1.0}]
        apply $rect metal2 [expr {$xs - 0.2}] [expr {$c - 1.0}] [expr {$xs + 0.2}] [expr {$c + 1.0}]
        apply $rect via1 [expr {$xs - 0.13}] [expr {$c - 0.95}] [expr {$xs + 0.13}] [expr {$c + 0.95}]
        apply $rect via2 [expr {$xs - 0.14}] [expr {$c - 0.95}] [expr {$xs + 0.14}] [expr {$c + 0.95}]

        # sources and gate pads
        foreach side {-1 1} {
            set xa [expr {$xs + $side * 0.48}]
            apply $rect metal1 [expr {$xa - 0.16}] [expr {$c + 1.25}] [expr {$xa + 0.16}] [expr {$c + 1.65}]
            apply $rect via1 [expr {$xa - 0.13}] [expr {$c + 1.32}] [expr {$xa + 0.13}] [expr {$c + 1.58}]
            set xg [expr {$xs + $side * 0.24}]
            set yg [expr {$c + $side * 2.29}]
            apply $rect metal1 [expr {$xg - 0.16}] [expr {$yg - 0.13}] [expr {$xg + 0.16}] [expr {$yg + 0.13}]
            apply $rect via1 [expr {$xg - 0.13}] [expr {$yg - 0.13}] [expr {$xg + 0.13}] [expr {$yg + 0.13}]
        }

        # bands to the spines
        if {$bit eq "dummy"} {
            set gate_x [expr {$x_tap + 0.21}]
            set drain_x $gate_x
        } else {
            set gate_x $spine(b$bit)
            set drain_x $spine(bottom$bit)
            foreach net [list b$bit bottom$bit] {
                set low($net) [expr {min($low($net), $c - 2.5)}]
            }
        }
        apply $rect metal2 [expr {$xs - 0.64}] [expr {$c + 1.3}] [expr {$x_tap + 0.42}] [expr {$c + 1.6}]
        apply $rect via1 [expr {$x_tap + 0.08}] [expr {$c + 1.32}] [expr {$x_tap + 0.34}] [expr {$c + 1.58}]
        apply $rect metal2 $xs [expr {$c - 1.0}] [expr {$drain_x + 0.16}] [expr {$c - 0.7}]
        apply $rect via1 [expr {$drain_x - 0.13}] [expr {$c - 0.98}] [expr {$drain_x + 0.13}] [expr {$c - 0.72}]
        foreach side {-1 1} {
            set xg [expr {$xs + $side * 0.24}]
            set yg [expr {$c + $side * 2.29}]
            apply $rect metal2 [expr {$xg - 0.16}] [expr {$yg - 0.15}] [expr {$gate_x + 0.16}] [expr {$yg + 0.15}]
            apply $rect via1 [expr {$gate_x - 0.13}] [expr {$yg - 0.13}] [expr {$gate_x + 0.13}] [expr {$yg + 0.13}]
        }

        # a dummy unit has both plates on vss
        if {$bit eq "dummy"} {
            apply $rect metal4 [expr {$x_unit + 4.3}] [expr {$y + 1.0}] [expr {$x_unit + 5.9}] [expr {$y + 3.8}]
        }
        incr row
    }

    # substrate tap and vss spine
    apply $rect psubstratepdiff $x_tap 0.15 [expr {$x_tap + 0.42}] $column_top
    apply $rect psubstratepcontact [expr {$x_tap + 0.125}] 0.3 [expr {$x_tap + 0.295}] [expr {$column_top - 0.2}]
    apply $rect locali [expr {$x_tap + 0.045}] 0.15 [expr {$x_tap + 0.375}] $column_top
    apply $rect viali [expr {$x_tap + 0.125}] 0.3 [expr {$x_tap + 0.295}] [expr {$column_top - 0.2}]
    apply $rect metal1 $x_tap 0 [expr {$x_tap + 0.42}] [expr {$column_top + 0.3}]

    # node on the top plates, brought out through the lowest gap and down
    # inside the cell, so that no two banks' nodes run side by side at an edge
    set y1 [expr {$y0 + $pitch}]
    set y7 [expr {$y0 + 7 * $pitch}]
    set x_node 8.4
    apply $rect metal4 [expr {$x_unit + 1.9}] [expr {$y1 - 1.0}] [expr {$x_unit + 2.9}] [expr {$y7 + 5.8}]
    apply $rect metal4 [expr {$x_unit + 1.9}] [expr {$y1 - 1.0}] [expr {$x_node + 0.6}] [expr {$y1 - 0.4}]
    apply $rect metal4 $x_node 0.3 [expr {$x_node + 0.6}] [expr {$y1 - 0.4}]
    apply $rect via3 $x_node 0.3 [expr {$x_node + 0.6}] 0.9
    apply $rect via2 $x_node 0.3 [expr {$x_node + 0.6}] 0.9
    apply $rect metal2 $x_node 0 [expr {$x_node + 0.6}] 0.9

    # pull-up resistors under the column, vdd at their lower ends
    set y_res 1.2
    set res_x {1.7 3.4 5.1}
    foreach bit {0 1 2} x $res_x {
        apply $place sky130_fd_pr__res_xhigh_po_0p35 pull$bit [expr {$x - 0.175}] $y_res \
            w $band_res_w l $band_res_l guard 0
        apply $rect metal1 [expr {$x - 0.16}] [expr {$y_res + 0.2}] [expr {$x + 0.16}] [expr {$y_res + 0.8}]
        apply $rect via1 [expr {$x - 0.13}] [expr {$y_res + 0.35}] [expr {$x + 0.13}] [expr {$y_res + 0.61}]
    }
    apply $rect metal2 [expr {[lindex $res_x 0] - 0.16}] [expr {$y_res + 0.33}] [expr {$spine(vdd) + 0.16}] [expr {$y_res + 0.63}]
    apply $rect via1 [expr {$spine(vdd) - 0.13}] [expr {$y_res + 0.35}] [expr {$spine(vdd) + 0.13}] [expr {$y_res + 0.61}]
    set low(vdd) [expr {$y_res + 0.3}]

    # pull-up switches above the column, each beside its resistor's upper end
    set y_pull [expr {$column_top + 1.3}]
    set res_top [expr {$y_res + 53.5}]
    set strap_y [expr {$y_pull + 2.5}]
    foreach bit {0 1 2} rx $res_x {
        set x [expr {$rx + 0.7}]
        set strap($bit) [expr {$strap_y + $bit * 0.6}]
        apply $place sky130_fd_pr__pfet_01v8 up$bit [expr {$x - 0.545}] [expr {$y_pull - 0.71}] \
            w $band_pull_w l $band_pull_l nf 1 guard 0

        # source from the resistor
        apply $rect metal1 [expr {$rx - 0.16}] $res_top [expr {$rx + 0.16}] [expr {$y_pull + 0.15}]
        apply $rect metal1 [expr {$rx - 0.16}] [expr {$y_pull - 0.15}] [expr {$x - 0.105}] [expr {$y_pull + 0.15}]

        # gate up to its strap, the unused lower contact padded to area
        apply $rect metal1 [expr {$x - 0.16}] [expr {$y_pull - 0.68}] [expr {$x + 0.16}] [expr {$y_pull - 0.4}]
        apply $rect metal1 [expr {$x - 0.16}] [expr {$y_pull + 0.415}] [expr {$x + 0.16}] [expr {$strap($bit) + 0.3}]
        apply $rect via1 [expr {$x - 0.13}] [expr {$strap($bit) + 0.02}] [expr {$x + 0.13}] [expr {$strap($bit) + 0.28}]

        # drain over to its spine, the left switch highest so that no band crosses a riser
        set yb [expr {$y_pull + 0.7 + 0.6 * (2 - $bit)}]
        set xd [expr {$x + 0.22}]
        set sx $spine(bottom$bit)
        apply $rect metal1 [expr {$xd - 0.16}] [expr {$y_pull - 0.15}] [expr {$xd + 0.16}] [expr {$y_pull + 0.15}]
        apply $rect via1 [expr {$xd - 0.13}] [expr {$y_pull - 0.13}] [expr {$xd + 0.13}] [expr {$y_pull + 0.13}]
        apply $rect metal2 [expr {$xd - 0.16}] [expr {$y_pull - 0.15}] [expr {$xd + 0.16}] [expr {$yb + 0.15}]
        apply $rect metal2 [expr {$xd - 0.15}] [expr {$yb - 0.15}] [expr {$sx + 0.16}] [expr {$yb + 0.15}]
        apply $rect via1 [expr {$sx - 0.13}] [expr {$yb - 0.13}] [expr {$sx + 0.13}] [expr {$yb + 0.13}]
        set high(bottom$bit) [expr {$yb + 0.16}]
    }

    # well and its tap
    set rail [expr {$strap(2) + 0.7}]
    apply $rect nwell 0.7 [expr {$y_pull - 0.9}] [expr {[lindex $res_x 2] + 1.3}] [expr {$y_pull + 0.9}]
    apply $rect nsubstratendiff 0.9 [expr {$y_pull - 0.5}] 1.32 [expr {$y_pull + 0.5}]
    apply $rect nsubstratencontact 1.025 [expr {$y_pull - 0.4}] 1.195 [expr {$y_pull + 0.4}]
    apply $rect locali 0.945 [expr {$y_pull - 0.5}] 1.275 [expr {$y_pull + 0.5}]
    apply $rect viali 1.025 [expr {$y_pull - 0.4}] 1.195 [expr {$y_pull + 0.4}]
    apply $rect metal1 0.9 [expr {$y_pull - 0.5}] 1.32 [expr {$rail + 0.4}]

    # control straps across the full width
    foreach bit {0 1 2} {
        apply $rect metal2 0 $strap($bit) $width [expr {$strap($bit) + 0.3}]
        set yv [expr {$strap($bit) + 0.15}]
        apply $rect via1 [expr {$spine(b$bit) - 0.13}] [expr {$yv - 0.13}] [expr {$spine(b$bit) + 0.13}] [expr {$yv + 0.13}]
        set high(b$bit) [expr {$yv + 0.16}]
    }
    set high(vdd) [expr {$rail + 0.4}]

    # spines
    foreach net [array names spine] {
        apply $rect metal1 [expr {$spine($net) - 0.16}] $low($net) [expr {$spine($net) + 0.16}] $high($net)
    }

    # rails
    apply $rect metal1 0 0 $width 0.8
    apply $rect metal1 0 $rail $width [expr {$rail + 0.8}]

    # ports
    set ports [list \
        node metal2 $x_node 0 [expr {$x_node + 0.6}] 0.3 \
        b2 metal2 0 $strap(2) 0.3 [expr {$strap(2) + 0.3}] \
        b1 metal2 0 $strap(1) 0.3 [expr {$strap(1) + 0.3}] \
        b0 metal2 0 $strap(0) 0.3 [expr {$strap(0) + 0.3}] \
        vdd metal1 0 $rail $width [expr {$rail + 0.8}] \
        vss metal1 0 0 $width 0.8]
    set index 1
    foreach {name layer x1 y1 x2 y2} $ports {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make $index
        incr index
    }

    set here [pwd]
    cd build/layout
    save band_bank
    cd $here
}

proc draw_phase_buffer {} {
    foreach name [info globals phase_buffer_*] {
        set [string range $name 13 end] [expr {double([set ::$name])}]
    }
    load phase_buffer -force
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
    namespace eval ::phase_buffer {}

    # drawing helpers, in um
    proc ::phase_buffer::rect {layer x1 y1 x2 y2} {
        box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
            [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
        paint $layer
    }
    proc ::phase_buffer::side {s layer o1 y1 o2 y2} {
        set xc $::phase_buffer::xc
        ::phase_buffer::rect $layer [expr {$xc + $s * $o1}] $y1 [expr {$xc + $s * $o2}] $y2
    }
    proc ::phase_buffer::both {layer o1 y1 o2 y2} {
        foreach s {-1 1} {::phase_buffer::side $s $layer $o1 $y1 $o2 $y2}
    }
    # li to m1 contact centred on (x, y)
    proc ::phase_buffer::mcon {x y} {
        ::phase_buffer::rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        ::phase_buffer::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        ::phase_buffer::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
    # m1 to m2 contact centred on (x, y)
    proc ::phase_buffer::via {x y} {
        ::phase_buffer::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        ::phase_buffer::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        ::phase_buffer::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    # one kit device with its centre on (x, y), gate contacts above and below
    proc ::phase_buffer::device {name type w l x y} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 \
            guard 0 topc 1 botc 1 viagate 0
        select cell $name
        set def [instance list celldef]
        delete
        getcell $def child 0 0 parent ${x}um ${y}um
        identify $name
        select clear
    }

    # columns, as offsets from the centre line
    set half 10.0
    set xc $half
    set ::phase_buffer::xc $xc
    set width [expr {2 * $half}]
    set col_final 1.0
    set col_drive 2.2
    set col_chain 3.4
    set col_latch 4.6
    set col_out 5.8
    set col_mirror 7.25
    set col_diode 8.95
    set col_tail [expr {($col_mirror + $col_diode) / 2}]
    set col_strap 9.725
    set col_exit 2.2

    # rows, bottom up
    set rail 0.8
    set tail_y [expr {1.65 + $tail_w / 2}]
    set ta_y [expr {$tail_y + $tail_w / 2 + 0.7}]
    set inn_y [expr {$ta_y + 0.6}]
    set inp_y [expr {$inn_y + 0.6}]
    set n_bot [expr {$inp_y + 1.15}]
    set n_top [expr {$n_bot + max($pair_w, $outn_w, $latch_n_w, $drive_n_w, $final_n_w)}]
    set bar_y [expr {$n_top + 0.95}]
    set ya_y [expr {$bar_y + 0.5}]
    set yb_y [expr {$ya_y + 0.6}]
    set p_bot [expr {$yb_y + 0.75}]
    set p_top [expr {$p_bot + $mirror_w}]
    set strap_y0 [expr {$p_bot + max($mirror_w, $outp_w, $latch_p_w, $drive_p_w, $final_p_w) + 0.5}]
    set strap_y1 [expr {$strap_y0 + 0.8}]
    set res_y1 [expr {$strap_y1 + 0.7 + $res_w / 2}]
    set res_y2 [expr {$res_y1 + $res_w + 1.0}]
    set height [expr {$res_y2 + $res_w / 2 + 0.8 + $rail}]

    # source and drain strips sit half a gate plus 0.145 um from the gate
    set sd_pair [expr {$pair_l / 2 + 0.145}]
    set sd_mirror [expr {$mirror_l / 2 + 0.145}]
    set sd_tail [expr {$tail_l / 2 + 0.145}]
    set sd_logic [expr {$logic_l / 2 + 0.145}]
    set sd_outn [expr {$outn_l / 2 + 0.145}]
    set pad_n [expr {0.19 + 0.085}]
    set pad_p [expr {0.235 + 0.085}]

    # rails and taps
    ::phase_buffer::rect metal1 0 0 $width $rail
    ::phase_buffer::rect psd 0.25 0.2 [expr {$width - 0.25}] 0.6
    ::phase_buffer::rect psc 0.4 0.315 [expr {$width - 0.4}] 0.485
    ::phase_buffer::rect mcon 0.4 0.315 [expr {$width - 0.4}] 0.485
    ::phase_buffer::rect locali 0.3 0.315 [expr {$width - 0.3}] 0.485
    ::phase_buffer::rect metal1 0 [expr {$height - $rail}] $width $height
    ::phase_buffer::rect nwell 0 [expr {$p_bot - 0.6}] $width [expr {$strap_y1 + 0.1}]
    set strap_end [expr {$col_out + 0.5}]
    ::phase_buffer::both metal1 0 $strap_y0 $strap_end $strap_y1
    ::phase_buffer::both nsd 0 [expr {$strap_y0 + 0.2}] [expr {$strap_end - 0.1}] [expr {$strap_y1 - 0.2}]
    ::phase_buffer::both nsc 0 [expr {$strap_y0 + 0.315}] [expr {$strap_end - 0.25}] [expr {$strap_y1 - 0.315}]
    ::phase_buffer::both mcon 0 [expr {$strap_y0 + 0.315}] [expr {$strap_end - 0.25}] [expr {$strap_y1 - 0.315}]
    ::phase_buffer::both locali 0 [expr {$strap_y0 + 0.315}] [expr {$strap_end - 0.17}] [expr {$strap_y1 - 0.315}]
    ::phase_buffer::both metal1 [expr {$col_strap - 0.125}] 1.15 [expr {$col_strap + 0.125}] $height

    # resistors, vdd ends at the centre line
    set res_l [expr {$res_l - 0.16}]
    set head 2.16
    foreach {y name} [list $res_y1 a1 $res_y2 a2] {
        set y0 [expr {$y - $res_w / 2}]
        set y1 [expr {$y + $res_w / 2}]
        set o0 0.3
        set o1 [expr {$o0 + $head}]
        set o2 [expr {$o1 + $res_l}]
        set o3 [expr {$o2 + $head}]
        ::phase_buffer::both xpc $o0 $y0 $o1 $y1
        ::phase_buffer::both xhrpoly $o1 $y0 $o2 $y1
        ::phase_buffer::both xpc $o2 $y0 $o3 $y1
        ::phase_buffer::both mcon [expr {$o0 + 0.2}] [expr {$y0 + 0.08}] [expr {$o1 - 0.2}] [expr {$y1 - 0.08}]
        ::phase_buffer::both mcon [expr {$o2 + 0.2}] [expr {$y0 + 0.08}] [expr {$o3 - 0.2}] [expr {$y1 - 0.08}]
        ::phase_buffer::both metal1 [expr {$o2 + 0.1}] [expr {$y0 + 0.02}] [expr {$o3 - 0.1}] [expr {$y1 - 0.02}]
    }
    ::phase_buffer::rect metal1 [expr {$xc - 2.46}] $strap_y0 [expr {$xc + 2.46}] [expr {$height - $rail}]

    # mirrors, pairs and tails, a half on the left and b half on the right
    foreach s {-1 1} h {a b} {
        set x4 [expr {$xc + $s * $col_diode}]
        set x5 [expr {$xc + $s * $col_mirror}]
        set x3 [expr {$xc + $s * $col_tail}]
        set pc [expr {$p_bot + $mirror_w / 2}]
        set nc [expr {$n_bot + $pair_w / 2}]
        ::phase_buffer::device M${h}4 pfet_01v8_lvt $mirror_w $mirror_l $x4 $pc
        ::phase_buffer::device M${h}5 pfet_01v8_lvt $mirror_w $mirror_l $x5 $pc
        ::phase_buffer::device M${h}1 nfet_01v8 $pair_w $pair_l $x4 $nc
        ::phase_buffer::device M${h}2 nfet_01v8 $pair_w $pair_l $x5 $nc
        ::phase_buffer::device M${h}3 nfet_01v8 $tail_w $tail_l $x3 $tail_y

        # diode and mirror gate line
        set gy [expr {$p_bot - $pad_p}]
        ::phase_buffer::side $s locali $col_mirror [expr {$gy - 0.085}] $col_diode [expr {$gy + 0.085}]
        ::phase_buffer::side $s metal1 [expr {$col_diode - $sd_pair - 0.115}] $n_top [expr {$col_diode - $sd_mirror + 0.115}] $p_bot
        ::phase_buffer::mcon [expr {$xc + $s * ($col_diode - $sd_mirror)}] $gy

        # mirror output down to the pair drain
        ::phase_buffer::side $s metal1 [expr {$col_mirror - $sd_pair - 0.115}] $n_top [expr {$col_mirror - $sd_mirror + 0.115}] $p_bot

        # sources up to the resistors
        ::phase_buffer::side $s metal1 [expr {$col_diode + $sd_mirror - 0.115}] $p_top [expr {$col_diode + $sd_mirror + 0.115}] [expr {$res_y1 - 0.3}]
        set drop [expr {$col_mirror - 0.4}]
        ::phase_buffer::side $s metal1 [expr {$drop - 0.15}] [expr {$p_top + 0.3}] [expr {$drop + 0.15}] [expr {$res_y2 + 0.3}]
        ::phase_buffer::side $s metal1 [expr {$drop - 0.15}] [expr {$p_top + 0.3}] [expr {$col_mirror + $sd_mirror + 0.115}] [expr {$p_top + 0.6}]
        ::phase_buffer::side $s metal1 [expr {$col_mirror + $sd_mirror - 0.115}] $p_top [expr {$col_mirror + $sd_mirror + 0.115}] [expr {$p_top + 0.6}]
        ::phase_buffer::side $s metal1 [expr {$drop - 0.15}] [expr {$res_y2 - 0.3}] [expr {$col_mirror + 2.0}] [expr {$res_y2 + 0.3}]

        # pair sources to the tail drain
        set ta0 [expr {$ta_y - 0.15}]
        set ta1 [expr {$ta_y + 0.15}]
        ::phase_buffer::side $s metal1 [expr {$col_mirror + $sd_pair - 0.115}] $ta0 [expr {$col_diode + $sd_pair + 0.115}] $ta1
        ::phase_buffer::side $s metal1 [expr {$col_mirror + $sd_pair - 0.115}] $ta0 [expr {$col_mirror + $sd_pair + 0.115}] $n_bot
        ::phase_buffer::side $s metal1 [expr {$col_diode + $sd_pair - 0.115}] $ta0 [expr {$col_diode + $sd_pair + 0.115}] $n_bot
        ::phase_buffer::side $s metal1 [expr {$col_tail + $sd_tail - 0.115}] [expr {$tail_y + $tail_w / 2}] [expr {$col_tail + $sd_tail + 0.115}] $ta1

        # tail source to vss, tail gate to the vdd strap
        ::phase_buffer::side $s metal1 [expr {$col_tail - $sd_tail - 0.115}] 0 [expr {$col_tail - $sd_tail + 0.115}] [expr {$tail_y - $tail_w / 2}]
        set tg [expr {$tail_y - $tail_w / 2 - $pad_n}]
        ::phase_buffer::side $s locali $col_tail [expr {$tg - 0.085}] $col_strap [expr {$tg + 0.085}]
        ::phase_buffer::mcon [expr {$xc + $s * $col_strap}] $tg
    }

    # inverters between the rows: nfet under pfet, drain inside, source outside
    proc ::phase_buffer::inverter {s col name_p w_p l_p name_n w_n l_n} {
        upvar 1 p_bot p_bot n_top n_top strap_y0 strap_y0
        set xc $::phase_buffer::xc
        set x [expr {$xc + $s * $col}]
        set sd_p [expr {$l_p / 2 + 0.145}]
        set sd_n [expr {$l_n / 2 + 0.145}]
        ::phase_buffer::device $name_p pfet_01v8 $w_p $l_p $x [expr {$p_bot + $w_p / 2}]
        ::phase_buffer::device $name_n nfet_01v8 $w_n $l_n $x [expr {$n_top - $w_n / 2}]
        set d0 [expr {min($col - $sd_p, $col - $sd_n) - 0.115}]
        set d1 [expr {max($col - $sd_p, $col - $sd_n) + 0.115}]
        ::phase_buffer::side $s metal1 $d0 $n_top $d1 $p_bot
        ::phase_buffer::side $s locali [expr {$col - 0.165}] [expr {$n_top + 0.19}] [expr {$col + 0.165}] [expr {$p_bot - 0.235}]
        ::phase_buffer::side $s metal1 [expr {$col + $sd_p - 0.115}] [expr {$p_bot + $w_p}] [expr {$col + $sd_p + 0.115}] $strap_y0
        ::phase_buffer::side $s metal1 [expr {$col + $sd_n - 0.115}] 0 [expr {$col + $sd_n + 0.115}] [expr {$n_top - $w_n}]
    }
    # gate reached from m1 through a short li stub on the source side
    proc ::phase_buffer::stub {s col y} {
        set xc $::phase_buffer::xc
        ::phase_buffer::side $s locali $col [expr {$y - 0.085}] [expr {$col + 0.45}] [expr {$y + 0.085}]
        ::phase_buffer::mcon [expr {$xc + $s * ($col + 0.45)}] $y
        return [expr {$xc + $s * ($col + 0.45)}]
    }

    # output inverters, latch, chain input and its dummy
    foreach s {-1 1} h {a b} latch_p {Mc3 Mc1} latch_n {Mc4 Mc2} chain_p {Mo1 Md1} chain_n {Mo2 Md2} \
        own {ya_y yb_y} other {yb_y ya_y} {
        ::phase_buffer::inverter $s $col_out M${h}6 $outp_w $outp_l M${h}7 $outn_w $outn_l
        ::phase_buffer::inverter $s $col_latch $latch_p $latch_p_w $logic_l $latch_n $latch_n_w $logic_l
        ::phase_buffer::inverter $s $col_chain $chain_p $latch_p_w $logic_l $chain_n $latch_n_w $logic_l

        # x to the output inverter
        ::phase_buffer::stub $s $col_out $bar_y
        ::phase_buffer::side $s metal1 [expr {$col_out + 0.3}] [expr {$bar_y - 0.15}] [expr {$col_mirror - $sd_pair}] [expr {$bar_y + 0.15}]

        # y to the latch drain
        ::phase_buffer::side $s metal1 [expr {$col_latch - $sd_logic}] [expr {$bar_y - 0.15}] [expr {$col_out - $sd_logic}] [expr {$bar_y + 0.15}]
        ::phase_buffer::via [expr {$xc + $s * ($col_latch - $sd_logic)}] [set $own]
        ::phase_buffer::via [::phase_buffer::stub $s $col_chain [set $own]] [set $own]
        ::phase_buffer::via [::phase_buffer::stub $s $col_latch [set $other]] [set $other]
    }

    # cross-coupling tracks
    foreach s {-1 1} y [list $ya_y $yb_y] {
        ::phase_buffer::rect metal2 [expr {$xc + $s * ($col_latch - $sd_logic + 0.16)}] [expr {$y - 0.16}] \
            [expr {$xc - $s * ($col_latch + 0.45 + 0.16)}] [expr {$y + 0.16}]
    }

    # drive chain, a side
    ::phase_buffer::inverter -1 $col_drive Mo3 $drive_p_w $logic_l Mo4 $drive_n_w $logic_l
    ::phase_buffer::stub -1 $col_drive $bar_y
    ::phase_buffer::side -1 metal1 [expr {$col_drive + 0.3}] [expr {$bar_y - 0.15}] [expr {$col_chain - $sd_logic}] [expr {$bar_y + 0.15}]
    for {set k 1} {$k <= $final_m} {incr k} {
        set x [expr {$xc + ($k - ($final_m + 1) / 2) * $col_final}]
        ::phase_buffer::device Mo5_$k pfet_01v8 $final_p_w $logic_l $x [expr {$p_bot + $final_p_w / 2}]
        ::phase_buffer::device Mo6_$k nfet_01v8 $final_n_w $logic_l $x [expr {$n_top - $final_n_w / 2}]
        ::phase_buffer::rect metal1 [expr {$x + $sd_logic - 0.115}] $n_top [expr {$x + $sd_logic + 0.115}] $p_bot
        ::phase_buffer::rect locali [expr {$x - 0.165}] [expr {$n_top + 0.19}] [expr {$x + 0.165}] [expr {$p_bot - 0.235}]
        ::phase_buffer::rect metal1 [expr {$x - $sd_logic - 0.115}] [expr {$p_bot + $final_p_w}] [expr {$x - $sd_logic + 0.115}] $strap_y0
        ::phase_buffer::rect metal1 [expr {$x - $sd_logic - 0.115}] 0 [expr {$x - $sd_logic + 0.115}] [expr {$n_top - $final_n_w}]
    }
    set gate_x [expr {$xc - ($final_m - 1) / 2 * $col_final - 0.45}]
    ::phase_buffer::rect locali $gate_x [expr {$bar_y - 0.085}] [expr {$xc + ($final_m - 1) / 2 * $col_final}] [expr {$bar_y + 0.085}]
    ::phase_buffer::mcon $gate_x $bar_y
    ::phase_buffer::rect metal1 [expr {$xc - $col_drive + $sd_logic}] [expr {$bar_y - 0.15}] $gate_x [expr {$bar_y + 0.15}]

    # out, down the free column of the b side
    set exit_x [expr {$xc + $col_exit}]
    ::phase_buffer::rect metal1 [expr {$xc - ($final_m - 1) / 2 * $col_final + $sd_logic - 0.115}] [expr {$bar_y - 0.15}] \
        [expr {$exit_x + 0.15}] [expr {$bar_y + 0.15}]
    ::phase_buffer::rect metal1 [expr {$exit_x - 0.15}] 1.2 [expr {$exit_x + 0.15}] [expr {$bar_y + 0.15}]
    ::phase_buffer::via $exit_x 1.2
    ::phase_buffer::rect metal2 [expr {$exit_x - 0.16}] 0 [expr {$exit_x + 0.16}] 1.36

    # inputs: inp on the left, inn on the right, buses crossing under the pairs
    foreach s {-1 1} y [list $inp_y $inn_y] {
        set far [expr {$xc + $s * ($col_diode - 0.05)}]
        set near [expr {$xc - $s * ($col_mirror - 0.05)}]
        ::phase_buffer::rect metal2 [expr {$far - $s * 0.16}] [expr {$y - 0.16}] [expr {$near + $s * 0.16}] [expr {$y + 0.16}]
        foreach x [list $far $near] {
            ::phase_buffer::via $x $y
            ::phase_buffer::rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$n_bot - $pad_n}]
            ::phase_buffer::mcon $x [expr {$n_bot - $pad_n}]
        }
    }
    # inp lands on the upper bus, so its vertical runs on below it by three times the
    # bus spacing to give both inputs the same length of wire
    set extra [expr {3 * ($inp_y - $inn_y)}]
    ::phase_buffer::rect metal2 [expr {$xc - $col_tail - 0.15}] [expr {$inp_y - $extra}] [expr {$xc - $col_tail + 0.15}] $height
    ::phase_buffer::rect metal2 [expr {$xc + $col_tail - 0.15}] [expr {$inn_y - 0.16}] [expr {$xc + $col_tail + 0.15}] $height

    # ports
    set pins [list \
        inp metal2 [expr {$xc - $col_tail - 0.15}] [expr {$height - 0.5}] [expr {$xc - $col_tail + 0.15}] $height \
        inn metal2 [expr {$xc + $col_tail - 0.15}] [expr {$height - 0.5}] [expr {$xc + $col_tail + 0.15}] $height \
        out metal2 [expr {$exit_x - 0.16}] 0 [expr {$exit_x + 0.16}] 0.5 \
        vdd metal1 0 [expr {$height - $rail}] $width $height \
        vss metal1 0 0 $width $rail]
    set index 0
    foreach {name layer x1 y1 x2 y2} $pins {
        incr index
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make $index
    }
    box values 0 0 ${width}um ${height}um
    save phase_buffer
}

proc draw_feed_inverter {} {
    global feed_pfet_w feed_pfet_l feed_nfet_w feed_nfet_l
    load feed_inverter -force
    snap internal

    # a stale copy on disk is cleared, so the cell is drawn afresh
    box -100um -100um 100um 100um
    select area
    delete

    set width 2.6
    set rail 0.8
    set x0 1.1
    set pitch_n [cell_pitch $feed_nfet_l]
    set pitch_p [cell_pitch $feed_pfet_l]

    # nfet above the vss rail, pfet below the vdd rail
    set yn [expr {$rail + 0.05 + $feed_nfet_w / 2.0 + 0.4}]
    set offset [cell_core_offset 0.275 1 0]
    cell_device nfet sky130_fd_pr__nfet_01v8 $x0 [expr {$yn + $offset}] w $feed_nfet_w l $feed_nfet_l nf 1 \
        guard 1 topc 1 botc 0 viagb 100
    set gap 2.2
    set yp [expr {$yn + $feed_nfet_w / 2.0 + $gap + $feed_pfet_w / 2.0}]
    set offset [cell_core_offset 0.32 0 1]
    set pfet_box [cell_device pfet sky130_fd_pr__pfet_01v8 $x0 [expr {$yp + $offset}] w $feed_pfet_w l $feed_pfet_l nf 1 \
        guard 1 topc 0 botc 1 viagt 100]
    set height [expr {$yp + $feed_pfet_w / 2.0 + 0.4 + 0.05 + $rail}]

    # rails
    cell_rect m1 0 0 $width $rail
    cell_rect m1 0 [expr {$height - $rail}] $width $height
    cell_rect nwell 0 [lindex $pfet_box 1] $width $height

    # sources to the rails
    set xs [expr {$x0 + $pitch_n / 2.0}]
    cell_rect m1 [expr {$xs - 0.115}] $rail [expr {$xs + 0.115}] $yn
    set xs [expr {$x0 + $pitch_p / 2.0}]
    cell_rect m1 [expr {$xs - 0.115}] $yp [expr {$xs + 0.115}] [expr {$height - $rail}]

    # gate
    set gate_top [expr {$yp - $feed_pfet_w / 2.0 - 0.32}]
    set gate_bottom [expr {$yn + $feed_nfet_w / 2.0 + 0.275}]
    set ymid [expr {($gate_top + $gate_bottom) / 2.0}]
    cell_rect m1 [expr {$x0 - 0.145}] $gate_bottom [expr {$x0 + 0.145}] $gate_top
    set xin [expr {$x0 + 0.75}]
    cell_rect m1 $x0 [expr {$ymid - 0.16}] $xin [expr {$ymid + 0.16}]
    cell_via1 $xin $ymid
    cell_rect m2 [expr {$xin - 0.13}] $ymid [expr {$xin + 0.13}] $height

    # drains
    set xd [expr {$x0 - $pitch_n / 2.0}]
    cell_via1 $xd $yn
    cell_via1 $xd $yp
    cell_rect m2 [expr {$xd - 0.13}] 0 [expr {$xd + 0.13}] $yp

    # ports
    cell_pin in m2 [expr {$xin - 0.13}] [expr {$height - 0.26}] [expr {$xin + 0.13}] $height 1
    cell_pin out m2 [expr {$xd - 0.13}] 0 [expr {$xd + 0.13}] 0.26 2
    cell_pin vdd m1 0 [expr {$height - $rail}] $width $height 3
    cell_pin vss m1 0 0 $width $rail 4

    select top cell
    save feed_inverter
}

# each sub-cell is saved in build/layout, where the top cell finds it
file mkdir build/layout
addpath build/layout
cd build/layout
draw_delay_cell
cd ../..
draw_band_bank
cd build/layout
draw_phase_buffer
draw_feed_inverter
cd ../..
draw_vco
quit -noprompt
