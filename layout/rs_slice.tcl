# Column slice of Retsnap, drawn under the kit's logic rules.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rs_slice.tcl

# SIZES
# Device sizes follow the xschem leaf cells. A size list {W nf} draws nf
# fingers of W/nf each, so a change in a leaf cell is one edit here.
set pitch      3.0      ;# slice width, set by the bitcell
set cell_h     3.54     ;# bitcell height
set rows       16
set tap_every  4        ;# substrate tap row after every fourth bitcell row

# periphery sizes (um); {W nf} pairs are split into nf fingers
set pre_w        1.0
set pre_eq_w     0.5
set wd_pull_w    2.0
set wd_inv_wn    0.42
set wd_inv_wp    0.84
set sa_iso_w     0.6
set sa_latch_wp  0.75
set sa_latch_wn  1.5
set sa_latch_l   0.25
set sa_tail_w    2.0
set sa_inv_wn    0.42
set sa_inv_wp    0.42
set sa_nand_wn   0.84
set sa_nand_wp   0.84
set wdsw_link     {3 2}
set wdsw_follower {60 12}
set wdsw_en_w     4.0
set wdsw_keep_w   2.0

# BITLINE METAL
# BL and BLB run on metal3, wide over the array for the test current and of the
# minimum width below the top follower row, with a via stack at every terminal.
set bl_m3   {0.20 1.20}
set blb_m3  {1.80 2.80}
set bl_m3_feed  {0.20 0.95}    ;# top follower row to the array
set blb_m3_feed {2.05 2.80}
set m3_line 0.15               ;# half width below the top follower row

# PRIMITIVES
proc fmt {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
  box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
  paint $layer
}

# A box of half sizes hx and hy centred at x y
proc centred {layer x y hx hy} {
  rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# mcon with its metal1 cover, centred at x y
proc mcon {x y} {
  centred mcon $x $y 0.085 0.085
  centred m1 $x $y 0.145 0.115
}

# via1 with metal1 and metal2 covers, centred at x y
proc via1 {x y} {
  centred via1 $x $y 0.13 0.13
  centred m2 $x $y 0.13 0.18
  centred m1 $x $y 0.18 0.13
}

# via2 with metal2 and metal3 covers, centred at x y
proc via2 {x y} {
  centred via2 $x $y 0.14 0.14
  centred m2 $x $y 0.14 0.19
  centred m3 $x $y 0.19 0.165
}

# Poly contact on a pad, centred at x y, with local interconnect over it.
# The pad reaches 0.08 past the cut in y, so a gate line can enter from below or above.
proc pcont {x y} {
  centred poly $x $y 0.135 0.165
  centred pc $x $y 0.085 0.085
  centred li $x $y 0.085 0.165
}

proc li_v {x y1 y2} { rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
proc m1_h {y x1 x2 {half 0.13}} { rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc m2_v {x y1 y2 {half 0.13}} { rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# Horizontal tap strip centred on y, from x1 to x2 (cut ends), with local interconnect
proc tap {kind y x1 x2} {
  if {$kind eq "n"} {set cut nsc; set diff nsd} else {set cut psc; set diff psd}
  rect $diff [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
  rect $cut $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
  rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
}

# Horizontal diffusion strip from x0 with its bottom at y0 and height w.
# items: "c" for a contacted source or drain (0.29 long), or a gate length.
# Gates get poly 0.13 past both diffusion edges. Returns the centre x of each item.
proc strip {type x0 y0 w items} {
  if {$type eq "n"} {set diff ndiff; set cont ndiffc} else {set diff pdiff; set cont pdiffc}
  set x $x0
  set centres {}
  foreach item $items {
    if {$item eq "c"} {set len 0.29} else {set len $item}
    lappend centres [expr {$x + $len / 2.0}]
    set x [expr {$x + $len}]
  }
  rect $diff $x0 $y0 $x [expr {$y0 + $w}]
  set x $x0
  foreach item $items {
    if {$item eq "c"} {
      rect $cont [expr {$x + 0.06}] [expr {$y0 + 0.06}] [expr {$x + 0.23}] [expr {$y0 + $w - 0.06}]
      rect li [expr {$x + 0.06}] [expr {$y0 - 0.02}] [expr {$x + 0.23}] [expr {$y0 + $w + 0.02}]
      set x [expr {$x + 0.29}]
    } else {
      rect poly $x [expr {$y0 - 0.13}] [expr {$x + $item}] [expr {$y0 + $w + 0.13}]
      set x [expr {$x + $item}]
    }
  }
  return $centres
}

# OUTPUT FOLDER
# Magic loads an old .mag of the same name, so every run starts from an empty folder.
file delete -force build/layout
file mkdir build/layout
cd build/layout

# BITCELL
# Both inverters share one NMOS strip (access, pull-down, pull-down, access) and one PMOS
# strip. Odd rows are mirrored, so pairs share the VVDD rail and the n-well tap.
load bitcell -force
rect ndiff 0.25 0.25 2.75 0.95
rect ndiff 0.775 0.25 2.225 1.65
rect ndiffc 0.31 0.31 0.48 0.89
rect ndiffc 0.825 0.31 0.995 1.59
rect ndiffc 1.415 0.31 1.585 1.59
rect ndiffc 2.005 0.31 2.175 1.59
rect ndiffc 2.52 0.31 2.69 0.89
rect pdiff 0.765 2.76 2.235 3.18
rect pdiffc 0.825 2.82 0.995 3.12
rect pdiffc 1.415 2.82 1.585 3.12
rect pdiffc 2.005 2.82 2.175 3.12
rect nwell 0 2.25 $pitch $cell_h

# gates: word line pair, then the cross-coupled pair
rect poly 0.54 0.12 0.69 1.38
rect poly 2.31 0.12 2.46 1.38
rect poly 1.05 0.12 1.20 3.31
rect poly 1.80 0.12 1.95 3.31
rect poly 0.335 1.11 0.69 1.38
rect pc 0.415 1.16 0.585 1.33
rect poly 2.31 1.11 2.665 1.38
rect pc 2.415 1.16 2.585 1.33
rect poly 1.495 1.81 1.80 2.08
rect pc 1.575 1.86 1.745 2.03
rect poly 1.20 2.30 1.505 2.57
rect pc 1.255 2.35 1.425 2.52

# local interconnect: bitline contacts, q and qb nodes, supplies
rect li 0.23 0.31 0.56 0.89
rect li 2.44 0.31 2.77 0.89
rect li 0.825 0.23 0.995 3.20
rect li 0.825 1.86 1.825 2.03
rect li 2.005 0.23 2.175 3.20
rect li 1.175 2.35 2.175 2.52
rect li 1.415 0 1.585 1.67
rect li 1.415 2.74 1.585 $cell_h
rect li 0.415 1.08 0.585 1.41
rect li 2.415 1.08 2.585 1.41

# metal1: VSS rail, word line, VVDD rail
rect m1 0 0 $pitch 0.17
m1_h 1.245 0 $pitch 0.145
mcon 0.5 1.245
mcon 2.5 1.245
rect m1 0 3.31 $pitch $cell_h

# bitlines: a via stack on each contact, with no metal2 beside the supply straps
mcon 0.395 0.55
via1 0.395 0.55
mcon 2.605 0.55
via1 2.605 0.55
via2 0.395 0.55
via2 2.605 0.55
rect m3 [lindex $bl_m3 0] 0 [lindex $bl_m3 1] $cell_h
rect m3 [lindex $blb_m3 0] 0 [lindex $blb_m3 1] $cell_h

# vertical VSS and VVDD straps join the rails of every row
rect m2 1.14 0 1.43 $cell_h
rect m2 1.57 0 1.86 $cell_h
save bitcell

# SUBSTRATE TAP ROW
set tap_h 0.30
load array_tap -force
tap p [expr {$tap_h / 2}] 0.40 2.60
rect m1 0 0 $pitch $tap_h
foreach x {0.6 2.4} { mcon $x [expr {$tap_h / 2}] }
via1 1.285 [expr {$tap_h / 2}]
rect li 1.415 0 1.585 $tap_h
rect m3 [lindex $bl_m3 0] 0 [lindex $bl_m3 1] $tap_h
rect m3 [lindex $blb_m3 0] 0 [lindex $blb_m3 1] $tap_h
rect m2 1.14 0 1.43 $tap_h
rect m2 1.57 0 1.86 $tap_h
save array_tap

# PERIPHERY ROWS
# Each row is a tap rail (VSS under NMOS, VDD under PMOS), the source and drain
# sub-rows below its strips, the strips, and the gate sub-rows above. Sources on
# the rail reach it through their own mcon and never through the tap, which
# would join them to their net only through the substrate. A net's
# terminals in a row meet on one metal1 stub, and stubs of the same net in
# different rows meet on its metal2 track, or for a net in m3_x on a metal3 line
# through a via stack on each stub. Sub-rows and tracks are assigned by hand.
array set track {}
array set m3_x {}
array set m3_pts {}
array set full {}
array set stub_y {}
array set label_y {}
set last_nwell_top ""
set dummy_gap 0.1

# strips: list of {W x0 items}; items: c NET, g NET L, or d L (dummy poly at a strip end)
# csub: NET -> source/drain sub-row (0 lies on the strip); the rail net drops to the tap.
# gsub: NET -> gate sub-row above the strips. Returns the base of the next row.
proc drow {type yb strips rail csub gsub} {
  global pitch track full stub_y dummy_gap m3_x m3_pts
  set kc 1
  dict for {net i} $csub { if {$i + 1 > $kc} {set kc [expr {$i + 1}]} }
  set kg 0
  dict for {net j} $gsub { if {$j + 1 > $kg} {set kg [expr {$j + 1}]} }
  set wmax 0
  foreach s $strips { if {[lindex $s 0] > $wmax} {set wmax [lindex $s 0]} }
  set rail_y [expr {$yb + 0.2}]
  set y0 [expr {$yb + 0.45 + 0.4 * $kc}]
  if {$type eq "n"} {set diff ndiff; set cont ndiffc} else {set diff pdiff; set cont pdiffc}

  # rail
  tap [expr {$type eq "n" ? "p" : "n"}] $rail_y 0.40 2.60
  m1_h $rail_y 0 $pitch
  foreach x {0.5 1.5 2.5} { mcon $x $rail_y }
  if {[info exists track($rail)]} {
    via1 $track($rail) $rail_y
    lappend stub_y($rail) $rail_y
  }
  global last_nwell_top label_y
  if {$type eq "n"} {set last_nwell_top ""}
  if {$type eq "p"} {
    set bottom [expr {$yb - 0.065}]
    if {$last_nwell_top ne "" && $bottom - $last_nwell_top < 1.27} {set bottom $last_nwell_top}
    set last_nwell_top [expr {$y0 + $wmax + 0.18}]
    rect nwell 0 $bottom $pitch $last_nwell_top
  }

  # strips and terminals
  array set terms {}
  foreach s $strips {
    lassign $s w x0 items
    set x $x0
    set dstart ""
    set last_gate ""
    foreach it $items {
      set kind [lindex $it 0]
      switch $kind {
        d {
          set len [lindex $it 1]
          if {$dstart eq ""} {
            rect poly $x [expr {$y0 - 0.13}] [expr {$x + $len}] [expr {$y0 + $w + 0.13}]
            set x [expr {$x + $len + $dummy_gap}]
          } else {
            rect $diff $dstart $y0 $x [expr {$y0 + $w}]
            set dstart done
            set x [expr {$x + $dummy_gap}]
            rect poly $x [expr {$y0 - 0.13}] [expr {$x + $len}] [expr {$y0 + $w + 0.13}]
            set x [expr {$x + $len}]
          }
        }
        c {
          if {$dstart eq ""} {set dstart $x}
          set net [lindex $it 1]
          set xc [expr {$x + 0.145}]
          rect $cont [expr {$x + 0.06}] [expr {$y0 + 0.06}] [expr {$x + 0.23}] [expr {$y0 + $w - 0.06}]
          rect li [expr {$x + 0.06}] [expr {$y0 - 0.02}] [expr {$x + 0.23}] [expr {$y0 + $w + 0.02}]
          if {$net eq $rail && ![dict exists $csub $net]} {
            li_v $xc [expr {$rail_y + 0.255}] $y0
            mcon $xc [expr {$rail_y + 0.36}]
            rect m1 [expr {$xc - 0.145}] $rail_y [expr {$xc + 0.145}] [expr {$rail_y + 0.36}]
          } elseif {[dict exists $csub $net]} {
            set yc [expr {$y0 + 0.1 - 0.4 * [dict get $csub $net]}]
            li_v $xc [expr {$yc - 0.085}] $y0
            mcon $xc $yc
            lappend terms($net,$yc) $xc
          }
          set last_gate ""
          set x [expr {$x + 0.29}]
        }
        g {
          if {$dstart eq ""} {set dstart $x}
          lassign $it kind net len
          set xc [expr {$x + $len / 2.0}]
          set yg [expr {$y0 + $wmax + 0.38 + 0.48 * [dict get $gsub $net]}]
          rect poly $x [expr {$y0 - 0.13}] [expr {$x + $len}] $yg
          pcont $xc $yg
          mcon $xc $yg
          lappend terms($net,$yg) $xc
          set x [expr {$x + $len}]
        }
      }
    }
    if {$dstart ne "done"} { rect $diff $dstart $y0 $x [expr {$y0 + $w}] }
  }

  # stubs: gates of one net on one sub-row are joined in poly as well
  foreach key [array names terms] {
    lassign [split $key ,] net y
    set xs [lsort -real $terms($key)]
    if {[info exists track($net)]} { lappend xs $track($net); lappend stub_y($net) $y }
    if {[info exists m3_x($net)]} { lappend xs $m3_x($net) }
    set xs [lsort -real $xs]
    if {[info exists full($net)]} {
      m1_h $y 0 $pitch
      set label_y($net) $y
    } elseif {[llength $xs] > 1} {
      m1_h $y [expr {[lindex $xs 0] - 0.18}] [expr {[lindex $xs end] + 0.18}]
    }
    if {[info exists track($net)]} { via1 $track($net) $y }
    if {[info exists m3_x($net)]} {
      via1 $m3_x($net) $y
      via2 $m3_x($net) $y
      lappend m3_pts($net) $y
    }
    if {[dict exists $gsub $net] && $y > $y0} {
      set gx [lsort -real $terms($key)]
      for {set k 1} {$k < [llength $gx]} {incr k} {
        set a [lindex $gx [expr {$k - 1}]]
        set b [lindex $gx $k]
        if {$b - $a < 0.6} { rect poly $a [expr {$y - 0.165}] $b [expr {$y + 0.165}] }
      }
    }
  }
  return [expr {$y0 + $wmax + 0.38 + 0.48 * ($kg - 1) + 0.25}]
}

# Tracks of a block, drawn once its rows are placed, then cleared for the next block.
# Supply tracks are narrower, which leaves room for a via2 between them, and the
# bitline tracks are of the minimum width.
proc tracks {nets} {
  global track stub_y
  foreach net $nets {
    set ys [lsort -real $stub_y($net)]
    set half [expr {$net in {VDD VSS} ? 0.1 : ($net in {BL BLB} ? 0.07 : 0.13)}]
    m2_v $track($net) [expr {[lindex $ys 0] - 0.18}] [expr {[lindex $ys end] + 0.18}] $half
    set stub_y($net) {}
  }
}

# Strips are centred in the slice unless a pair is split to its two sides.
proc centre {len} { global pitch; return [expr {($pitch - $len) / 2.0}] }

load rs_slice -force
set track(BL) 0.25; set track(BLB) 2.75
set track(VSS) 1.1; set track(VDD) 1.9
foreach net {PCHB WD WDB WDG WEN SAE} { set full($net) 1 }

# SENSE AMPLIFIER
# Output NANDs and inverters at the bottom, the latch pair above them, the
# isolation devices on top next to the write driver. The latch pairs share their
# middle contact, so each pair is mirrored about the slice centre with dummy poly
# at both ends.
set track(SAO) 0.7; set track(SAOB) 2.3; set track(stb) 0.3; set track(scb) 2.7
set track(st) 0.7;  set track(sc) 2.3;   set track(SAE) 1.5;  set track(tail) 0.3
set nand_len [expr {5 * 0.29 + 4 * 0.15}]
set y 0
set y [drow p $y [list [list $sa_nand_wp [centre $nand_len] {{c VDD} {g stb 0.15} {c SAO} {g SAE 0.15} {c VDD} {g SAE 0.15} {c SAOB} {g scb 0.15} {c VDD}}]] \
  VDD {SAO 1 SAOB 1} {stb 0 scb 0 SAE 1}]
set y [drow n $y [list [list $sa_nand_wn [centre $nand_len] {{c SAO} {g stb 0.15} {c xo} {g SAE 0.15} {c VSS} {g SAE 0.15} {c xob} {g scb 0.15} {c SAOB}}]] \
  VSS {SAO 0 SAOB 0} {stb 0 scb 0 SAE 1}]
set sao_low [lindex [lsort -real $stub_y(SAO)] 0]
tracks {SAO SAOB}
set y [drow p $y [list [list $sa_inv_wp [centre 1.17] {{c stb} {g st 0.15} {c VDD} {g sc 0.15} {c scb}}]] \
  VDD {stb 0 scb 0} {st 0 sc 1}]
set y [drow n $y [list [list $sa_inv_wn [centre 1.17] {{c stb} {g st 0.15} {c VSS} {g sc 0.15} {c scb}}]] \
  VSS {stb 0 scb 0} {st 0 sc 1}]
tracks {stb scb}
set y [drow n $y [list [list [expr {$sa_tail_w / 2.0}] [centre 1.17] {{c tail} {g SAE 0.15} {c VSS} {g SAE 0.15} {c tail}}]] \
  VSS {tail 0} {SAE 0}]
set latch_len [expr {2 * ($sa_latch_l + $dummy_gap) + 3 * 0.29 + 2 * $sa_latch_l}]
set y [drow n $y [list [list $sa_latch_wn [centre $latch_len] [list "d $sa_latch_l" {c st} "g sc $sa_latch_l" {c tail} "g st $sa_latch_l" {c sc} "d $sa_latch_l"]]] \
  VSS {st 0 sc 0 tail 1} {sc 0 st 1}]
tracks {tail}
set y [drow p $y [list [list $sa_latch_wp [centre $latch_len] [list "d $sa_latch_l" {c st} "g sc $sa_latch_l" {c VDD} "g st $sa_latch_l" {c sc} "d $sa_latch_l"]]] \
  VDD {st 0 sc 0} {sc 0 st 1}]
set y [drow p $y [list [list $sa_iso_w 0.2 {{c BL} {g SAE 0.15} {c st}}] [list $sa_iso_w 2.07 {{c sc} {g SAE 0.15} {c BLB}}]] \
  VDD {BL 0 BLB 0 st 1 sc 1} {SAE 0}]
tracks {st sc SAE}

# WRITE DRIVER
set sa_top $y
# DIN leaves on metal3 at the bottom edge, past the sense amplifier.
set track(DIN) 0.7; set track(dinb) 2.3
set y [drow n $y [list [list $wd_pull_w [centre $nand_len] {{c BL} {g WEN 0.15} {c nbl} {g dinb 0.15} {c VSS} {g DIN 0.15} {c nblb} {g WEN 0.15} {c BLB}}]] \
  VSS {BL 0 BLB 0} {dinb 0 DIN 1 WEN 2}]
set din_y [lindex $stub_y(DIN) 0]
set y [drow n $y [list [list $wd_inv_wn 1.0 {{c dinb} {g DIN 0.15} {c VSS}}]] VSS {dinb 0} {DIN 0}]
set y [drow p $y [list [list $wd_inv_wp 1.0 {{c dinb} {g DIN 0.15} {c VDD}}]] VDD {dinb 0} {DIN 0}]
tracks {DIN dinb}
via1 1.5 $din_y
via2 1.5 $din_y
rect m3 1.35 0 1.65 $din_y

# PRECHARGE
# The bitline tracks from the sense amplifier end on the precharge stubs, which
# also carry the first via stacks up to the metal3 bitlines.
set wd_top $y
set track(PCHB) 1.5
set m3_x(BL) 0.7; set m3_x(BLB) 2.3
set y [drow p $y [list [list $pre_w [centre 1.17] {{c BL} {g PCHB 0.15} {c VDD} {g PCHB 0.15} {c BLB}}]] \
  VDD {BL 0 BLB 0} {PCHB 0}]
tracks {BL BLB}
unset track(BL) track(BLB)
set y [drow p $y [list [list $pre_eq_w [centre 0.73] {{c BL} {g PCHB 0.15} {c BLB}}]] \
  VDD {BL 0 BLB 1} {PCHB 0}]
tracks {PCHB}
set wdsw_bottom $y

# WEAK-DETECT SWITCHES
set track(kl) 0.25; set track(kr) 2.75; set track(WDG) 1.5
proc fingers {nf a b gate} {
  set items [list [list c $a]]
  for {set k 0} {$k < $nf} {incr k} {
    lappend items [list g $gate 0.15] [list c [expr {$k % 2 ? $a : $b}]]
  }
  return $items
}
set y [drow p $y [list [list $wdsw_en_w [centre 1.17] {{c kl} {g WDB 0.15} {c VDD} {g WDB 0.15} {c kr}}]] \
  VDD {kl 0 kr 0} {WDB 0}]
set y [drow p $y [list [list $wdsw_keep_w 0.2 {{c BL} {g BLB 0.15} {c kl}}] [list $wdsw_keep_w 2.07 {{c kr} {g BL 0.15} {c BLB}}]] \
  VDD {BL 0 BLB 0 kl 2 kr 2} {BLB 0 BL 1}]
tracks {kl kr}
lassign $wdsw_link w nf
set y [drow n $y [list [list [expr {double($w) / $nf}] [centre [expr {($nf + 1) * 0.29 + $nf * 0.15}]] [fingers $nf BL BLB WD]]] \
  VSS {BL 0 BLB 1} {WD 0}]

# Each follower row holds two fingers of each line on shared VDD sources, so
# both bitlines have a drain in the row next to the array.
lassign $wdsw_follower w nf
set finger_w [expr {double($w) / $nf}]
set follower_items {{c VDD} {g WDG 0.15} {c BL} {g WDG 0.15} {c VDD} {g WDG 0.15} {c BLB} {g WDG 0.15} {c VDD}}
set follower_x0 [centre [expr {5 * 0.29 + 4 * 0.15}]]
for {set k 0} {$k < $nf / 2} {incr k} {
  set strip_y0 [expr {$y + 0.45 + 0.4 * 3}]  ;# strip bottom, over three contact sub-rows
  set y [drow n $y [list [list $finger_w $follower_x0 $follower_items]] VSS {BL 0 BLB 0 VDD 2} {WDG 0}]

  # The source and drain contacts are as tall as the fingers, so each gets a
  # metal1 strap over its local interconnect to carry the test current. The
  # straps are of the minimum width for their mcons, to keep the drain straps
  # of BL and BLB as far as possible from the VDD straps beside them.
  for {set c 0} {$c < 5} {incr c} {
    set xc [expr {$follower_x0 + 0.145 + 0.44 * $c}]
    set bottom [expr {$c in {1 3} ? $strip_y0 : $strip_y0 + 0.37}]
    rect m1 [expr {$xc - 0.115}] $bottom [expr {$xc + 0.115}] [expr {$strip_y0 + $finger_w - 0.06}]
    for {set yc [expr {$strip_y0 + 0.53}]} {$yc < $strip_y0 + $finger_w - 0.2} {set yc [expr {$yc + 0.36}]} {
      centred mcon $xc $yc 0.085 0.085
    }
  }
}
set vdd_low [lindex [lsort -real $stub_y(VDD)] 0]
set vss_high [lindex [lsort -real $stub_y(VSS)] end]
tracks {WDG VDD VSS}
set periphery_top [expr {$y + 0.2}]

# BITLINES ON METAL3
# One line of the minimum width joins the via stacks from the precharge up to the
# top follower row, and the wide strap runs from there into the array.
foreach {net band} [list BL $bl_m3_feed BLB $blb_m3_feed] {
  set ys [lsort -real $m3_pts($net)]
  rect m3 [expr {$m3_x($net) - $m3_line}] [expr {[lindex $ys 0] - 0.165}] [expr {$m3_x($net) + $m3_line}] [lindex $ys end]
  rect m3 [lindex $band 0] [expr {[lindex $ys end] - 0.165}] [lindex $band 1] $periphery_top
}

# The periphery VSS track must run on in metal2 to the array strap. Without this
# piece the two meet only through the taps and the substrate.
rect m2 1.0 $vss_high 1.2 [expr {$periphery_top + 0.15}]

# ARRAY
# The n-well tap and the rail contacts straddle the edge between two mirrored rows,
# so they are drawn here in the slice rather than in the bitcell.
proc vvdd_tap {y} {
  tap n $y 0.40 2.60
  foreach x {0.75 1.5 2.25} { mcon $x $y }
  via1 1.715 $y
}

# Row r sits at row_y(r); odd rows are mirrored about their top edge.
set y $periphery_top
set row_y {}
for {set r 0} {$r < $rows} {incr r} {
  if {$r % $tap_every == 0} {
    box 0 0 0 0
    getcell array_tap child 0 0 parent 0 [fmt $y]um
    set y [expr {$y + $tap_h}]
  }
  if {$r % 2 == 0} {
    getcell bitcell child 0 0 parent 0 [fmt $y]um
    lappend row_y $y
  } else {
    getcell bitcell v child 0 0 parent 0 [fmt [expr {$y + 2 * $cell_h}]]um
    lappend row_y [expr {$y + 2 * $cell_h}]
    vvdd_tap [expr {$y + $cell_h}]
    set y [expr {$y + 2 * $cell_h}]
    if {($r + 1) % $tap_every != 0} { mcon 1.5 $y; via1 1.285 $y }
  }
}
getcell array_tap child 0 0 parent 0 [fmt $y]um
set array_top [expr {$y + $tap_h}]
save rs_slice

# PORTS
# Every port is labelled on metal in the top cell, in subcircuit order.
proc pin {name layer x1 y1 x2 y2} {
  box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
  label $name c $layer
  port make
}
for {set r 0} {$r < $rows} {incr r} {
  set yw [expr {[lindex $row_y $r] + ($r % 2 ? -1.245 : 1.245)}]
  pin WL$r m1 0 [expr {$yw - 0.1}] 0.2 [expr {$yw + 0.1}]
}
foreach net {PCHB WD WDB WDG WEN SAE} {
  pin $net m1 0 [expr {$label_y($net) - 0.1}] 0.2 [expr {$label_y($net) + 0.1}]
}
pin DIN m3 1.35 0 1.65 0.3
pin SAO m2 0.57 [expr {$sao_low - 0.1}] 0.83 [expr {$sao_low + 0.1}]
pin SAOB m2 2.17 [expr {$sao_low - 0.1}] 2.43 [expr {$sao_low + 0.1}]
pin VDD m2 1.8 [expr {$vdd_low - 0.1}] 2.0 [expr {$vdd_low + 0.1}]
pin VVDD m2 1.57 [expr {$array_top - 0.3}] 1.86 $array_top
pin VSS m2 1.14 [expr {$array_top - 0.3}] 1.43 $array_top

# BLOCK EXTENTS
# Written for the picture script, which names the blocks.
set extents [open rs_slice.blocks w]
foreach {name y1 y2} [list "sense amplifier" 0 $sa_top "write driver" $sa_top $wd_top \
    "precharge" $wd_top $wdsw_bottom "weak-detect switches" $wdsw_bottom $periphery_top] {
  puts $extents "block\t$name\t[fmt $y1]\t[fmt $y2]"
}
for {set r 0} {$r < $rows} {incr r} {
  set yr [lindex $row_y $r]
  set y1 [expr {$r % 2 ? $yr - $cell_h : $yr}]
  puts $extents "row\t$r\t[fmt $y1]\t[fmt [expr {$y1 + $cell_h}]]"
}
puts $extents "block\tbitcell array\t[fmt $periphery_top]\t[fmt $array_top]"
close $extents

# OUTPUT
select top cell
save rs_slice
gds write rs_slice.gds
quit -noprompt
