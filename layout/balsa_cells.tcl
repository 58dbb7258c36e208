# ==============================================================================
# balsa_cells.tcl  Magic layout of lna_core and tune_bank
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/balsa_cells.tcl
# Writes build/gds/lna_core.gds and build/gds/tune_bank.gds (env BALSA_GDS_DIR moves them).

# ------------------------------------------------------------------------------
# Layout constants (um)
# ------------------------------------------------------------------------------
set finger_pitch  0.51   ;# generator's source-drain pitch at l = 0.13
set bar_offset    0.22   ;# gate bar centre beyond the finger's end
set bar_half      0.145  ;# half height of the generator's Metal2 gate bar
set strip_inset   0.135  ;# Metal2 strip end inside the finger's end
set ring_gap      0.51   ;# guard ring centre beyond the outer strip
set via_size      0.22   ;# Via2 to Via4 region; the cut is 0.19 (V2.a)
set drop_width    0.28   ;# Metal4 drops, below the 0.39 of M4.e
set track_width   0.45   ;# Metal3 buses, spaced 0.3 or more (M3.e 0.24)
set topvia_size   0.62   ;# TopVia1 region (TV1.a + 2 TV1.c)
set tm1_pad       1.80   ;# TopMetal1 around TopVia1 (TM1.a 1.64)
set m5_pad        1.00
set mim_tab       2.60   ;# TopVia1 and Via4 outside the MIM edge (1.12 needed)

set out_dir [expr {[info exists env(BALSA_GDS_DIR)] ? $env(BALSA_GDS_DIR) : "build/gds"}]
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.45}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $half}] [expr {$y - $half}] [expr {max($x1,$x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.28}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1,$y2) - $half}] [expr {$x + $half}] [expr {max($y1,$y2) + $half}]
}

# one via between metal n and n+1, centred on x y
proc via {n x y {pad_height 0.5}} {
    global via_size topvia_size tm1_pad m5_pad
    if {$n == 5} {
        set half [expr {$m5_pad / 2.0}]
        rect metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        set half [expr {$tm1_pad / 2.0}]
        rect metal6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        set half [expr {$topvia_size / 2.0}]
        rect via5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        return
    }
    # pads 0.3 x 0.5, so that a lone pad meets the 0.144 um2 of Mn.d
    set upper [expr {$n + 1}]
    set half [expr {$pad_height / 2.0}]
    rect metal$n     [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    rect metal$upper [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    set half [expr {$via_size / 2.0}]
    rect via$n [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via arrays between metal n and n+1 over a region
proc via_bar {n x1 y1 x2 y2} {
    rect metal$n [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal[expr {$n + 1}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via$n $x1 $y1 $x2 $y2
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# Metal4 from a Metal3 point down or up to a Metal3 bus
proc drop {x y1 y2 {pad_height 0.5}} {
    global drop_width
    via 3 $x $y1 $pad_height
    via 3 $x $y2
    vwire metal4 $x $y1 $y2 $drop_width
}

proc port_label {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------------
# The kit's generators draw each device about its own origin, so getcell puts
# that origin on the point asked for.
proc place {generator name x y args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args]
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
    return $cell
}

# MOS geometry: strip k is the drain for even k, the source for odd k
proc strip_x {x nf k} {
    global finger_pitch
    return [expr {$x + ($k - $nf / 2.0) * $finger_pitch}]
}

proc mos {type name x y nf finger_width guard args} {
    place $type $name $x $y w $finger_width l 0.13 nf $nf guard $guard conn_gates 1 {*}$args
}

# Via2 from every drain (parity 0) or source (parity 1) strip onto a Metal3
# strap between y1 and y2, returning the strap's extent in x
proc strap {x y nf parity y1 y2} {
    set left {}
    set right {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set sx [strip_x $x $nf $k]
        rect via2 [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] $y2
        if {$left eq {}} { set left $sx }
        set right $sx
    }
    rect metal3 [expr {$left - 0.15}] $y1 [expr {$right + 0.15}] $y2
    return [list $left $right]
}

# Via2 on a gate bar (side +1 top, -1 bottom), returning the bar's centre y
proc gate_via {x y finger_width side {width 0.3}} {
    global bar_offset
    set by [expr {$y + $side * ($finger_width / 2.0 + $bar_offset)}]
    set half [expr {$width / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$by - 0.1}] [expr {$x + $half}] [expr {$by + 0.1}]
    rect metal3 [expr {$x - $half - 0.05}] [expr {$by - 0.15}] [expr {$x + $half + 0.05}] [expr {$by + 0.15}]
    return $by
}

# Guard ring's left side, tied up to Metal3 at the device's centre height
proc ring_tie {x y nf top} {
    global finger_pitch ring_gap
    set rx [expr {$x - $nf / 2.0 * $finger_pitch - $ring_gap}]
    rect metal1 [expr {$rx - 0.15}] [expr {$y - 0.25}] [expr {$rx + 0.15}] [expr {$y + 0.25}]
    stack 1 $top $rx $y
    return $rx
}

# A guarded device wired to Metal4 drops ending on the buses at the given y:
# drain and source on the first two strips, gate right of the ring, bulk on
# the ring. A bus of {} leaves that terminal for the caller.
proc mos_drops {x y nf finger_width drain_bus gate_bus source_bus bulk_bus} {
    global finger_pitch ring_gap strip_inset bar_offset bar_half
    set reach [expr {$finger_width / 2.0 - $strip_inset}]
    if {$nf == 1} {
        set d_lo -0.15; set d_hi 0.15; set s_lo -0.15; set s_hi 0.15
    } else {
        set d_lo 0.15; set d_hi [expr {min($reach - 0.05, 1.0)}]
        set s_lo [expr {-min($reach, 1.0)}]; set s_hi -0.15
    }
    strap $x $y $nf 0 [expr {$y + $d_lo}] [expr {$y + $d_hi}]
    strap $x $y $nf 1 [expr {$y + $s_lo}] [expr {$y + $s_hi}]
    set dx [strip_x $x $nf 0]
    set sx [strip_x $x $nf 1]
    set dy [expr {$y + ($d_lo + $d_hi) / 2.0}]
    set sy [expr {$y + ($s_lo + $s_hi) / 2.0}]
    if {$drain_bus ne {}}  { drop $dx $dy $drain_bus }
    if {$source_bus ne {}} { drop $sx $sy $source_bus }
    set by [gate_via $x $y $finger_width 1]
    if {$nf == 1} {
        # a single finger's gate bars are under the Metal2 area of M2.d
        foreach side {1 -1} {
            set bar_y [expr {$y + $side * ($finger_width / 2.0 + $bar_offset)}]
            rect metal2 [expr {$x - 0.3}] [expr {$bar_y - $bar_half}] [expr {$x + 0.3}] [expr {$bar_y + $bar_half}]
        }
    }
    set gx [expr {$x + $nf / 2.0 * $finger_pitch + $ring_gap + 0.6}]
    hwire metal3 $by $x $gx 0.3
    if {$gate_bus ne {}} { drop $gx $by $gate_bus }
    set rx [ring_tie $x $y $nf 3]
    if {$bulk_bus ne {}} { drop $rx $y $bulk_bus }
    return [list $dx $dy $sx $sy $gx $by $rx $y]
}

# Resistor terminals: R1 at +y, R2 at -y, on the generator's Metal2 pads
proc res_terminal {x y length side} {
    set ty [expr {$y + $side * ($length / 2.0 + 0.28)}]
    via 2 $x $ty
    return $ty
}

# Low-ohm resistor end: Metal2 carried 1.5 um out from the head, then via
# arrays up to metal top, returning the arrays' centre. With single cuts the
# extracted ends added 20 and 39 ohm to xrdamp's 580.
proc res_stack {x y length side top} {
    set head [expr {$y + $side * ($length / 2.0 + 0.2)}]
    set far  [expr {$head + $side * 1.5}]
    set y1 [expr {min($head, $far)}]
    set y2 [expr {max($head, $far)}]
    rect metal2 [expr {$x - 0.45}] $y1 [expr {$x + 0.45}] $y2
    for {set n 2} {$n < min($top, 5)} {incr n} {
        via_bar $n [expr {$x - 0.35}] [expr {$y1 + 0.1}] [expr {$x + 0.35}] [expr {$y2 - 0.1}]
    }
    set middle [expr {($y1 + $y2) / 2.0}]
    if {$top == 6} { via 5 $x $middle }
    return $middle
}

proc res_ring_tie {x y width top} {
    set rx [expr {$x - $width / 2.0 - 0.56}]
    rect metal1 [expr {$rx - 0.15}] [expr {$y - 0.3}] [expr {$rx + 0.15}] [expr {$y + 0.3}]
    stack 1 $top $rx $y
    return $rx
}

# Substrate tie strip along a row of unguarded devices (LU.b)
proc tap_strip {x1 x2 y} {
    rect psubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# MIM capacitor with its plates brought out: the top plate on TopMetal1 then
# TopVia1 to the right, the bottom plate on Metal5 to the left, both ending on
# a Metal4 pad. Returns the two pads' centres.
proc cap {name x y side args} {
    global mim_tab
    set cell [place cap_cmim $name $x $y {*}$args]
    select cell $name
    set bb [box values]
    set x1 [lindex $bb 0]; set y1 [lindex $bb 1]; set x2 [lindex $bb 2]; set y2 [lindex $bb 3]
    # top plate tab, 1.8 um of TopMetal1 that starts inside the plate
    set ty [expr {$y1 + 3.0}]
    set tx [expr {$x2 + $mim_tab}]
    rect metal6 [expr {$x2 - 2.0}] [expr {$ty - 0.9}] [expr {$tx + 0.9}] [expr {$ty + 0.9}]
    via 5 $tx $ty
    via 4 $tx $ty
    # bottom plate tab
    set bx [expr {$x1 - $mim_tab}]
    set by [expr {$y1 + 3.0}]
    rect metal5 [expr {$bx - 0.5}] [expr {$by - 0.5}] [expr {$x1 + 1.0}] [expr {$by + 0.5}]
    via 4 $bx $by
    return [list $tx $ty $bx $by $x1 $y1 $x2 $y2]
}

proc finish {cell} {
    global out_dir
    select top cell
    puts "CELL $cell bbox [box values]"
    gds write $out_dir/$cell.gds
}

# ==============================================================================
# lna_core
# ==============================================================================
load lna_core
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# M1's row runs over the DC block, M2's row sits on its right half and the g2
# capacitor on its left half. The bias and start-up devices stand left of the
# rows, and the supply decoupling covers all of them.
set row_m1_x      0.0
set row_m2_x     45.0      ;# each M2 unit over an M1 unit
set bias_x1     -31.2      ;# left end of the bias buses
set spine_x      -1.5      ;# vss spine on Metal4, left of the rows
set g2_x         44.0      ;# TopVia1 1.12 or more off xcg2's MIM
set rdamp_x      97.5
set decap_side   40.0
set decap_pitch  42.0      ;# Metal5 of two nets 0.8 apart (M5.f 0.6)
set decap_x0    -10.0      ;# centre of the left column
set decap_y0     71.0      ;# centre of the lower row

# ------------------------------------------------------------------------------
# Rows of 2-finger units
# ------------------------------------------------------------------------------
# Row M1: dummy, 8 M1, Mb, 8 M1, dummy, so the mirror sits at the row's
# centre. Row M2: dummy, 8 M2, dummy. 8.75 um fingers, 5 um unit pitch. In
# M1 and M2 the middle strip is the drain (drain1 in M1, tank in M2) and the
# outer strips the source, so the drawn drain junction is one strip a unit.
# Everything above a row moves up with the finger's half height beyond the
# 1.25 um that the rows were first drawn for (grow).
set unit_pitch   5.0
set unit_nf      2
set unit_finger  8.75
set grow         [expr {$unit_finger / 2.0 - 1.25}]
set row_m1_y     0.0
set row_m2_y     [expr {12.0 + 2 * $grow}]
set row_m1 {dummy m1 m1 m1 m1 m1 m1 m1 m1 mb m1 m1 m1 m1 m1 m1 m1 m1 dummy}
set row_m2 {dummy m2 m2 m2 m2 m2 m2 m2 m2 dummy}

# track heights in a row, from its centre
set track_drain  {0.45 1.0}
set track_source {-1.0 -0.45}
set track_mid    {-0.2 0.2}
set track_gate   [expr {-($unit_finger / 2.0 + $bar_offset)}]

proc unit_x {row_x index} { global unit_pitch; return [expr {$row_x + 2.5 + $index * $unit_pitch}] }

proc unit_row {prefix row_x y roles} {
    global unit_nf unit_finger track_drain track_source track_mid bar_offset bar_half finger_pitch
    set half_x [expr {$unit_nf / 2.0 * $finger_pitch + 0.1}]
    set half_y [expr {$unit_finger / 2.0 + $bar_offset + $bar_half}]
    set index 0
    foreach role $roles {
        set x [unit_x $row_x $index]
        mos sg13_lv_nmos ${prefix}_$index $x $y $unit_nf $unit_finger 0
        switch $role {
            dummy {
                # every terminal shorted on Metal2, then Metal1 to the tie below
                rect metal2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
                rect metal1 [expr {$x - 1.0}] [expr {$y - $half_y - 1.385}] [expr {$x + 1.0}] [expr {$y - $half_y + 0.215}]
            }
            mb {
                # diode connection on Metal2: the top bar is carried over
                # every strip, so the drain strips' risers leave no sliver
                set bar_y [expr {$y + $unit_finger / 2.0 + $bar_offset}]
                rect metal2 [expr {[strip_x $x $unit_nf 0] - 0.1}] [expr {$bar_y - $bar_half}] \
                    [expr {[strip_x $x $unit_nf $unit_nf] + 0.1}] [expr {$bar_y + $bar_half}]
                for {set k 0} {$k <= $unit_nf} {incr k 2} {
                    set sx [strip_x $x $unit_nf $k]
                    rect metal2 [expr {$sx - 0.1}] [expr {$y + 1.0}] [expr {$sx + 0.1}] $bar_y
                }
                strap $x $y $unit_nf 1 [expr {$y + [lindex $track_mid 0]}] [expr {$y + [lindex $track_mid 1]}]
                # the source strap reaches left to the drop to the tie
                rect metal3 [expr {$x - 1.15}] [expr {$y + [lindex $track_mid 0]}] $x [expr {$y + [lindex $track_mid 1]}]
                gate_via $x $y $unit_finger 1
            }
            default {
                strap $x $y $unit_nf 1 [expr {$y + [lindex $track_drain 0]}] [expr {$y + [lindex $track_drain 1]}]
                strap $x $y $unit_nf 0 [expr {$y + [lindex $track_source 0]}] [expr {$y + [lindex $track_source 1]}]
                # as many Via2 cuts along the bar as it holds, as each cut is 9 ohm
                gate_via $x $y $unit_finger -1 [expr {$unit_nf * $finger_pitch - 0.2}]
            }
        }
        incr index
    }
}

unit_row m1row $row_m1_x $row_m1_y $row_m1
unit_row m2row $row_m2_x $row_m2_y $row_m2

# row tracks: drain, source and gate across the active units
set m1_x1 [unit_x $row_m1_x 1];  set m1_x2 [unit_x $row_m1_x 17]
set m2_x1 [unit_x $row_m2_x 1];  set m2_x2 [unit_x $row_m2_x 8]
set mb_x  [unit_x $row_m1_x 9]
proc row_track {y span x1 x2} {
    rect metal3 [expr {$x1 - 1.9}] [expr {$y + [lindex $span 0]}] [expr {$x2 + 1.9}] [expr {$y + [lindex $span 1]}]
}
row_track $row_m1_y $track_drain  $m1_x1 $m1_x2
row_track $row_m1_y $track_source $m1_x1 $m1_x2
hwire metal3 [expr {$row_m1_y + $track_gate}] $bias_x1 [expr {$m1_x2 + 1.8}] 0.3
# M1's gate track widens under the row into the strap of the DC block
set gate_strap [list [expr {$track_gate - 0.93}] [expr {$track_gate + 0.15}]]
rect metal3 [expr {$m1_x1 - 1.9}] [expr {$row_m1_y + [lindex $gate_strap 0]}] [expr {$m1_x2 + 1.9}] [expr {$row_m1_y + [lindex $gate_strap 1]}]
row_track $row_m2_y $track_source $m2_x1 $m2_x2
# the tank track runs on to the damping resistor, doubled on Metal4
row_track $row_m2_y $track_drain $m2_x1 [expr {$rdamp_x - 1.6}]
lassign $track_drain drain_low drain_high
rect metal4 [expr {$m2_x1 - 1.9}] [expr {$row_m2_y + $drain_low}] [expr {$rdamp_x + 0.3}] [expr {$row_m2_y + $drain_high}]
rect via3 [expr {$m2_x1 - 1.7}] [expr {$row_m2_y + $drain_low + 0.12}] [expr {$m2_x2 + 1.7}] [expr {$row_m2_y + $drain_high - 0.12}]

# substrate ties below, between and above the rows, joined on the spine
set tap_y [list [expr {-3.0 - $grow}] [expr {9.0 + $grow}] [expr {15.6 + 3 * $grow}]]
foreach ty $tap_y {
    tap_strip -0.5 95.5 $ty
    rect metal1 [expr {$spine_x - 0.15}] [expr {$ty - 0.2}] -0.5 [expr {$ty + 0.2}]
    stack 1 4 $spine_x $ty
}

# ------------------------------------------------------------------------------
# drain1 and the mirror
# ------------------------------------------------------------------------------
# drain1 joins the M1 drains and the M2 sources through a wide Metal4 strap at
# every M2 unit, and M1's drain track is doubled on Metal4 for the units of
# the left half. A single drop had left 35 ohm between M1 and M2, which raised
# the Miller load on M1's gate.
set strap_half 1.0
for {set unit 1} {$unit <= 8} {incr unit} {
    set x [unit_x $row_m2_x $unit]
    set y1 [expr {$row_m1_y + [lindex $track_drain 0]}]
    set y2 [expr {$row_m2_y + [lindex $track_source 1]}]
    rect metal4 [expr {$x - $strap_half}] $y1 [expr {$x + $strap_half}] $y2
    rect via3 [expr {$x - $strap_half + 0.1}] [expr {$row_m2_y + [lindex $track_source 0] + 0.12}] [expr {$x + $strap_half - 0.1}] [expr {$y2 - 0.12}]
}
rect metal4 [expr {$m1_x1 - 1.9}] [expr {$row_m1_y + $drain_low}] [expr {$m1_x2 + 1.9}] [expr {$row_m1_y + $drain_high}]
rect via3 [expr {$m1_x1 - 1.7}] [expr {$row_m1_y + $drain_low + 0.12}] [expr {$m1_x2 + 1.7}] [expr {$row_m1_y + $drain_high - 0.12}]

# mirror: drain and gate up to the iref bus, source down to the tie
set iref_y 7.0
vwire metal3 $mb_x [expr {$row_m1_y - $track_gate}] $iref_y 0.3
drop [expr {$mb_x - 1.0}] $row_m1_y [lindex $tap_y 0] 0.4
stack 1 3 [expr {$mb_x - 1.0}] [lindex $tap_y 0]

# ------------------------------------------------------------------------------
# DC block under the M1 row
# ------------------------------------------------------------------------------
# The 40 um square is drawn as four 20 um plates in a row under M1. Their
# bottom plates join a Metal5 strap that reaches the gate track through Via4
# and Via3 arrays, and the source track gets a Metal4 strap the same way, so
# the RF gate and source paths stay short and wide. Both straps break where
# the mirror's source drops to the tie, because the drop is on Metal4 too.
set block_side   20.0     ;# four plates make the 40 um square of the schematic
set block_pitch  24.5     ;# spread along the whole strap
set block_y      [expr {-6.6 - $block_side / 2.0}]   ;# top edge on the Metal5 strap
set block_x0     [expr {$mb_x - 1.5 * $block_pitch}]
for {set plate 0} {$plate < 4} {incr plate} {
    place cap_cmim xcblock_$plate [expr {$block_x0 + $plate * $block_pitch}] $block_y w $block_side l $block_side
}
rect metal6 $block_x0 [expr {$block_y - 1.5}] [expr {$block_x0 + 3 * $block_pitch}] [expr {$block_y + 1.5}]
rect metal5 [expr {$m1_x1 - 1.9}] -6.5 [expr {$m1_x2 + 1.9}] [expr {$row_m1_y + [lindex $gate_strap 1]}]
set segments [list [list [expr {$m1_x1 - 1.9}] [expr {$mb_x - 1.6}]] [list [expr {$mb_x - 0.4}] [expr {$m1_x2 + 1.9}]]]
foreach segment $segments {
    lassign $segment x1 x2
    foreach {y1 y2} [list {*}$gate_strap {*}$track_source] {
        rect metal4 $x1 [expr {$row_m1_y + $y1}] $x2 [expr {$row_m1_y + $y2}]
        rect via3 [expr {$x1 + 0.2}] [expr {$row_m1_y + $y1 + 0.12}] [expr {$x2 - 0.2}] [expr {$row_m1_y + $y2 - 0.12}]
    }
    lassign $gate_strap y1 y2
    rect via4 [expr {$x1 + 0.2}] [expr {$row_m1_y + $y1 + 0.12}] [expr {$x2 - 0.2}] [expr {$row_m1_y + $y2 - 0.12}]
}
port_label rf_in metal6 $mb_x $block_y

# ------------------------------------------------------------------------------
# Source strap on TopMetal1
# ------------------------------------------------------------------------------
# The source's Metal4 strap widens up to the drain track's edge, and every M1
# unit has a Via4 and TopVia1 stack from it to a TopMetal1 strip over the whole
# row. The port sits at the row's centre. With the port on the Metal3 track's
# end, rf_s had 4.2 ohm to M1's sources, 3.3 of them in the track.
set source_m4   {-1.0 -0.2}
set source_m5   {-0.72 0.3}    ;# 0.6 from the gate strap (M5.f beside a wide plate)
set source_tm1  {-1.1 0.7}
foreach segment $segments {
    lassign $segment x1 x2
    rect metal4 $x1 [expr {$row_m1_y + [lindex $source_m4 0]}] $x2 [expr {$row_m1_y + [lindex $source_m4 1]}]
}
set index 0
foreach role $row_m1 {
    set x [unit_x $row_m1_x $index]
    incr index
    if {$role ne "m1"} { continue }
    rect metal5 [expr {$x - 1.5}] [expr {$row_m1_y + [lindex $source_m5 0]}] [expr {$x + 1.5}] [expr {$row_m1_y + [lindex $source_m5 1]}]
    rect via4 [expr {$x - 1.3}] [expr {$row_m1_y - 0.62}] [expr {$x + 1.3}] [expr {$row_m1_y - 0.3}]
    rect via5 [expr {$x - 1.2}] [expr {$row_m1_y - 0.52}] [expr {$x + 1.2}] [expr {$row_m1_y + 0.1}]
}
rect metal6 [expr {$m1_x1 - 1.9}] [expr {$row_m1_y + [lindex $source_tm1 0]}] [expr {$m1_x2 + 1.9}] [expr {$row_m1_y + [lindex $source_tm1 1]}]

# ------------------------------------------------------------------------------
# Cascode gate
# ------------------------------------------------------------------------------
# xcg2 lies over M1's left half, and its bottom plate's Metal5 runs down onto
# the source pads of the eight units under it, so the g2 - rf_s loop closes
# within the plate. The top plate comes out on the right to a via stack on a
# Metal3 strap along M2's gate bars, and xrg2 stands above the stack.
set g2_cap_x  21.5
set g2_cap_y  23.5        ;# its TopMetal1 3.0 off the rf_s strip (TM1.b 1.64)
place cap_cmim xcg2 $g2_cap_x $g2_cap_y w 40 l 40
rect metal5 [expr {$g2_cap_x - 20.6}] [expr {$row_m1_y + [lindex $source_m5 0]}] \
    [expr {[unit_x $row_m1_x 8] + 1.5}] [expr {$g2_cap_y - 20.6}]

set g2_y [expr {$row_m2_y + $track_gate - 0.3}]
rect metal3 [expr {$g2_x - 0.5}] [expr {$g2_y - 0.45}] [expr {$m2_x2 + 1.9}] [expr {$row_m2_y + $track_gate + 0.15}]
foreach n {3 4} { via_bar $n [expr {$g2_x - 0.35}] [expr {$g2_y - 0.35}] [expr {$g2_x + 0.35}] [expr {$g2_y + 0.35}] }
via 5 $g2_x $g2_y
rect metal6 [expr {$g2_cap_x + 17.8}] [expr {$g2_y - 0.9}] [expr {$g2_x + 0.9}] [expr {$g2_y + 0.9}]

# xrg2 from vdd, its top end on TopMetal1 up to the decoupling's sheet
set rg2_l 4.0
set rg2_y 30.0
place rppd xrg2 $g2_x $rg2_y w 0.5 l $rg2_l bar 0 guard 0
set r1_y [res_terminal $g2_x $rg2_y $rg2_l 1]
set r2_y [res_terminal $g2_x $rg2_y $rg2_l -1]
via 3 $g2_x $r2_y
vwire metal4 $g2_x $g2_y $r2_y 0.5
stack 3 6 $g2_x $r1_y
rect metal6 [expr {$g2_x - 0.9}] [expr {$r1_y - 0.9}] [expr {$g2_x + 0.9}] [expr {$decap_y0 - $decap_side / 2.0 + 0.5}]

# ------------------------------------------------------------------------------
# Supply decoupling
# ------------------------------------------------------------------------------
# Six plates in three columns over the rows. One TopMetal1 sheet holds their
# top plates (vdd), one Metal5 sheet the bottom plates of the left two columns
# (vss), another those of the right column (sup_damp). xrsupd stands below
# the right column, between a vss strap on M2's top tie and the sup_damp sheet.
set decap_names {{xcsup0 xcsup1 xcsupd0} {xcsup2 xcsup3 xcsupd1}}
foreach names $decap_names row {0 1} {
    foreach name $names column {0 1 2} {
        place cap_cmim $name [expr {$decap_x0 + $column * $decap_pitch}] [expr {$decap_y0 + $row * $decap_pitch}] \
            w $decap_side l $decap_side
    }
}
set mim_x1 [expr {$decap_x0 - $decap_side / 2.0}]
set mim_x2 [expr {$decap_x0 + 2 * $decap_pitch + $decap_side / 2.0}]
set mim_y1 [expr {$decap_y0 - $decap_side / 2.0}]
set mim_y2 [expr {$decap_y0 + $decap_pitch + $decap_side / 2.0}]
set split  [expr {$decap_x0 + 1.5 * $decap_pitch}]
rect metal6 [expr {$mim_x1 + 0.2}] [expr {$mim_y1 + 0.2}] [expr {$mim_x2 - 0.2}] [expr {$mim_y2 - 0.2}]
rect metal5 [expr {$mim_x1 - 0.6}] [expr {$mim_y1 - 0.6}] [expr {$split - 0.4}] [expr {$mim_y2 + 0.6}]
rect metal5 [expr {$split + 0.4}] [expr {$mim_y1 - 0.6}] [expr {$mim_x2 + 0.6}] [expr {$mim_y2 + 0.6}]

# vss strap from the sheet down to M2's top tie, widening over xrsupd up to
# its head
set top_tie [lindex $tap_y 2]
set rsupd_w 20.0
set rsupd_l 22.0
set rsupd_x [expr {$split + 1.5 + $rsupd_w / 2.0}]
set rsupd_y [expr {$top_tie + 12.5}]
set foot_y  [expr {$rsupd_y - $rsupd_l / 2.0 - 0.2}]
set head_y  [expr {$rsupd_y + $rsupd_l / 2.0 + 0.2}]
rect metal5 [expr {$g2_x + 1.5}] [expr {$top_tie - 0.4}] [expr {$split - 1.0}] [expr {$mim_y1 - 0.6}]
rect metal5 [expr {$g2_x + 1.5}] [expr {$top_tie - 0.4}] [expr {$rsupd_x + $rsupd_w / 2.0}] [expr {$head_y - 1.2}]
rect metal1 [expr {$g2_x + 1.9}] [expr {$top_tie - 0.4}] [expr {$split - 1.1}] [expr {$top_tie + 0.4}]
for {set n 1} {$n <= 4} {incr n} {
    via_bar $n [expr {$g2_x + 2.1}] [expr {$top_tie - 0.2}] [expr {$split - 1.3}] [expr {$top_tie + 0.2}]
}

# xrsupd, both heads brought up to Metal5 through via rows
place rsil xrsupd $rsupd_x $rsupd_y w $rsupd_w l $rsupd_l bar 0 guard 0
foreach y [list $foot_y $head_y] {
    for {set n 2} {$n <= 4} {incr n} {
        via_bar $n [expr {$rsupd_x - $rsupd_w / 2.0 + 0.3}] [expr {$y - 0.11}] [expr {$rsupd_x + $rsupd_w / 2.0 - 0.3}] [expr {$y + 0.11}]
    }
}
rect metal5 [expr {$rsupd_x - $rsupd_w / 2.0 + 0.2}] [expr {$head_y - 0.3}] [expr {$rsupd_x + $rsupd_w / 2.0 - 0.2}] [expr {$mim_y1 - 0.6}]

# vss spine from the ties up into the vss sheet
vwire metal4 $spine_x [lindex $tap_y 0] [expr {$mim_y1 - 1.6}] 2.0
rect metal5 [expr {$spine_x - 1.1}] [expr {$mim_y1 - 2.9}] [expr {$spine_x + 1.1}] [expr {$mim_y1 - 0.6}]
rect via4 [expr {$spine_x - 0.8}] [expr {$mim_y1 - 2.6}] [expr {$spine_x + 0.8}] [expr {$mim_y1 - 1.8}]

# ------------------------------------------------------------------------------
# Tank damping
# ------------------------------------------------------------------------------
# Beside the tank port, from the end of the tank track up to a TopMetal1 tab
# of the vdd sheet
set rdamp_l 83.0
set rdamp_y [expr {$row_m2_y + 0.725 + $rdamp_l / 2.0 + 0.28}]
place rsil xrdamp $rdamp_x $rdamp_y w 1 l $rdamp_l bar 0 guard 0
res_stack $rdamp_x $rdamp_y $rdamp_l -1 4
set r1_y [res_stack $rdamp_x $rdamp_y $rdamp_l 1 6]
rect metal6 [expr {$mim_x2 - 2.0}] [expr {$r1_y - 0.9}] [expr {$rdamp_x + 0.9}] [expr {$r1_y + 0.9}]

# ------------------------------------------------------------------------------
# Bias buses (Metal3)
# ------------------------------------------------------------------------------
set bus(gate)    [expr {$row_m1_y + $track_gate}]
set bus(vss)    -3.2
set bus(vdd)    -2.0
set bus(wake)   -0.8
set bus(wake_b)  0.4
set bus(iref)    $iref_y
set bus_end(vss)    $spine_x
set bus_end(vdd)    -13.0
set bus_end(wake)   -15.6
set bus_end(wake_b) -8.4
set bus_end(iref)   $mb_x
foreach net {vss vdd wake wake_b iref} { hwire metal3 $bus($net) $bias_x1 $bus_end($net) }
via 3 $spine_x $bus(vss)

# vdd up to the sheet
set riser_x -28.9
set riser_y [expr {$mim_y1 - 2.5}]
drop $riser_x $riser_y $bus(vdd)
stack 4 6 $riser_x $riser_y
rect metal6 [expr {$riser_x - 0.9}] [expr {$riser_y - 0.9}] [expr {$riser_x + 0.9}] [expr {$mim_y1 + 0.5}]

# ------------------------------------------------------------------------------
# Wake inverter, start-up bypass and gate feed
# ------------------------------------------------------------------------------
set dev_y 14.0
mos sg13_lv_pmos xwkp -27.3 $dev_y 1 2.0 1
mos_drops -27.3 $dev_y 1 2.0 $bus(wake_b) $bus(wake) $bus(vdd) $bus(vdd)
mos sg13_lv_nmos xwkn -23.6 $dev_y 1 1.0 1
mos_drops -23.6 $dev_y 1 1.0 $bus(wake_b) $bus(wake) $bus(vss) $bus(vss)
mos sg13_lv_nmos xbypn -18.3 $dev_y 5 10.0 1
mos_drops -18.3 $dev_y 5 10.0 $bus(iref) $bus(wake) $bus(gate) $bus(vss)
mos sg13_lv_pmos xbypp -11.3 $dev_y 6 10.0 1
mos_drops -11.3 $dev_y 6 10.0 $bus(iref) $bus(wake_b) $bus(gate) $bus(vdd)

set rfeed_x -6.0
set rfeed_l 18.0
set rfeed_y 18.0
place rppd xrfeed $rfeed_x $rfeed_y w 0.5 l $rfeed_l bar 0
set r1_y [res_terminal $rfeed_x $rfeed_y $rfeed_l 1]
set r2_y [res_terminal $rfeed_x $rfeed_y $rfeed_l -1]
hwire metal3 $r1_y $rfeed_x [expr {$rfeed_x + 1.5}] 0.4
drop [expr {$rfeed_x + 1.5}] $r1_y $bus(iref)
drop $rfeed_x $r2_y $bus(gate)
drop [res_ring_tie $rfeed_x $rfeed_y 0.5 3] $rfeed_y $bus(vss)

# bias capacitor under the buses, its top tab on the feed's iref drop
set pads [cap xcbias -17.7 $block_y r w 20 l 20]
lassign $pads tx ty bx by
via 3 $tx $ty
drop $tx $ty $bus(iref)
via 3 $bx $by
drop $bx $by $bus(vss)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
port_label rf_s metal6 $mb_x [expr {$row_m1_y - 0.2}]
port_label tank metal3 [expr {$m2_x2 + 3.0}] [expr {$row_m2_y + 0.725}]
port_label iref metal3 [expr {$bias_x1 + 0.5}] $bus(iref)
port_label wake metal3 [expr {$bias_x1 + 0.5}] $bus(wake)
port_label vdd metal6 $decap_x0 $decap_y0
port_label vss metal5 $decap_x0 $decap_y0

finish lna_core

# ==============================================================================
# tune_bank
# ==============================================================================
load tune_bank
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------
# Sixteen active units in a 4 x 4 core, a ring of dummies around it. Group
# code2 takes the corners and code3 the edges, code1 the anti-diagonal of the
# centre, code0 and the half-step unit its diagonal, so every binary group
# has its centroid at the array's centre and the two single units sit one
# half pitch either side of it.
set unit_side     6.5
set half_side     4.7
set array_pitch_x 13.0
set array_pitch_y 9.0     ;# TopMetal1 stripes 5.8 wide, 3.2 apart (TM1.b 1.64)
set stripe_half   2.9     ;# 0.15 inside the unit's own TopMetal1
set dummy_gap     2.0     ;# more between the dummy rows and the tank's stripes
set array_x0      0.0
set array_y0      0.0

# read top row first: rows 4 to 1, columns 1 to 4
set unit_map {
    {u2_0 u3_0 u3_1 u2_1}
    {u3_2 u1_0 uh   u3_3}
    {u3_4 u0_0 u1_1 u3_5}
    {u2_2 u3_6 u3_7 u2_3}
}

proc array_x {column} { global array_x0 array_pitch_x; return [expr {$array_x0 + $column * $array_pitch_x}] }
proc array_y {row} {
    global array_y0 array_pitch_y dummy_gap
    return [expr {$array_y0 + $row * $array_pitch_y + ($row >= 1 ? $dummy_gap : 0) + ($row >= 5 ? $dummy_gap : 0)}]
}

# ------------------------------------------------------------------------------
# Unit lanes
# ------------------------------------------------------------------------------
# Each unit's node runs on a Metal4 lane from its cap down past the switches
# to its drain resistor, beside the other lanes of its column for up to
# 90 um. At a 0.32 um gap two lanes coupled 11 to 14 fF, which made the code
# steps depend on the other bits. Lanes of one code therefore sit side by
# side at the minimum pitch, and the room between the columns goes to the
# gaps between codes. The lanes step right under the bottom dummy row, the
# rightmost slot first so that no two cross.
set lane_width        0.28     ;# as drop_width

# switch rows k by lane slot, slot 0 rightmost: code3 takes slots 0 and 1,
# and in the middle columns code1 takes slot 2 beside it, so that code0 and
# the half-step unit each have code1 as their only neighbour
set lane_rows(1)  {1 2 0 3}
set lane_rows(2)  {0 3 2 1}
set lane_rows(3)  {0 3 1 2}
set lane_rows(4)  {1 2 0 3}

# Slot offsets left of the column centre (um): the first slot's, then 0.6
# a slot (0.32 gap, M4.b 0.21), plus the extra gaps after slots 1 and 2.
# In the array the Via4 of slot 0 is 1.2 off its own MIM (1.12 needed), and
# slot 3 keeps 1.16 from the previous column's bottom plates, as nearer it
# took up to 3 fF from them. Below it slot 0 clears the switch ring and
# slot 3 is 0.55 from the previous column's last gate drop.
set slot_pitch        0.6
set array_first       4.6
set switch_first      1.65
set array_gaps(1)     {1.45 0.0}
set array_gaps(2)     {0.725 0.725}
set switch_gaps(1)    {3.3 0.0}
set switch_gaps(2)    {1.65 1.65}
set jog_top          -1.0     ;# under the bottom dummy row's plates
set jog_pitch         1.0

proc slot_offset {first gaps slot} {
    global slot_pitch
    lassign $gaps after_one after_two
    return [expr {$first + $slot * $slot_pitch + ($slot >= 2 ? $after_one : 0) + ($slot >= 3 ? $after_two : 0)}]
}
proc gap_kind {column} { return [expr {$column == 1 || $column == 4 ? 1 : 2}] }
proc lane_slot {column k} { global lane_rows; return [lsearch $lane_rows($column) $k] }
proc array_lane_x {column k} {
    global array_first array_gaps
    return [expr {[array_x $column] - [slot_offset $array_first $array_gaps([gap_kind $column]) [lane_slot $column $k]]}]
}
proc lane_x {column k} {
    global switch_first switch_gaps
    return [expr {[array_x $column] - [slot_offset $switch_first $switch_gaps([gap_kind $column]) [lane_slot $column $k]]}]
}
proc jog_y {column k} { global jog_top jog_pitch; return [expr {$jog_top - [lane_slot $column $k] * $jog_pitch}] }

# Every cap is placed. A dummy's plates are shorted through a TopVia1 on its
# tab and held at vss, so the dummies add nothing to tank and leave no
# floating node for the operating point. Column 5 takes its tabs on the
# right, clear of the tank spine.
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [array_x $column]
        set y [array_y $row]
        set active [expr {$row >= 1 && $row <= 4 && $column >= 1 && $column <= 4}]
        if {$active} {
            set unit [lindex $unit_map [expr {4 - $row}] [expr {$column - 1}]]
            set side [expr {$unit eq "uh" ? $half_side : $unit_side}]
            place cap_cmim xc$unit $x $y w $side l $side
            set lane [array_lane_x $column [expr {$row - 1}]]
            rect metal5 [expr {$lane - 0.15}] [expr {$y - 0.25}] [expr {$x - $side / 2.0}] [expr {$y + 0.25}]
            via 4 $lane $y
            set unit_at($unit) [list $column [expr {$row - 1}]]
        } else {
            place cap_cmim xcdummy_${row}_$column $x $y w $unit_side l $unit_side
            set side [expr {$column == 5 ? 1 : -1}]
            set tab [expr {$x + $side * 6.0}]
            rect metal5 [expr {$tab - 0.5}] [expr {$y - 0.5}] [expr {$x + $side * 3.0}] [expr {$y + 0.5}]
            rect metal6 [expr {$tab - 0.9}] [expr {$y - 0.9}] [expr {$x + $side * 2.0}] [expr {$y + 0.9}]
            via 5 $tab $y
            if {$column == 0 || $column == 5} { via 4 $tab $y }
        }
    }
}

# dummies to vss: rows 0 and 5 joined on TopMetal1 (row 5 stops short of
# the tank spine), columns 0 and 5 on Metal4 down to the vss bus
set dummy_line(0) [expr {[array_x 0] - 6.0}]
set dummy_line(5) [expr {[array_x 5] + 6.0}]
rect metal6 [expr {$dummy_line(0) - 0.9}] [expr {[array_y 0] - $stripe_half}] [expr {$dummy_line(5) + 0.9}] [expr {[array_y 0] + $stripe_half}]
rect metal6 [expr {$dummy_line(0) - 0.9}] [expr {[array_y 5] - $stripe_half}] [expr {[array_x 4] + $stripe_half}] [expr {[array_y 5] + $stripe_half}]

# top plates: a TopMetal1 stripe over each active row, joined by a spine
# between columns 4 and 5 that leaves the array at the top
set stripe_x1 [expr {[array_x 1] - $stripe_half}]
set spine_x1  [expr {[array_x 4] + $array_pitch_x / 2.0 - 1.0}]
set spine_x2  [expr {$spine_x1 + 2.0}]
for {set row 1} {$row <= 4} {incr row} {
    set y [array_y $row]
    rect metal6 $stripe_x1 [expr {$y - $stripe_half}] $spine_x2 [expr {$y + $stripe_half}]
}
set bar_y1 [expr {[array_y 5] + $unit_side / 2.0 - 0.2 + 1.7}]   ;# 1.7 over the dummies' TopMetal1
set bar_y2 [expr {$bar_y1 + 2.0}]
rect metal6 $spine_x1 [expr {[array_y 1] - $stripe_half}] $spine_x2 $bar_y2

# ------------------------------------------------------------------------------
# Switches, four rows under the array
# ------------------------------------------------------------------------------
# Switch k of a column serves the unit of row k+1 and joins its lane with a
# Metal3 jog from the drain strap. Drains are the inner (odd) strips, to keep
# the junction on the tank side small. Gate drops and the vss spine run down
# the right of each column to the buses.
set switch_finger 10.5    ;# the half-step unit's switch is half as tall
set switch_pitch  [expr {2.75 + $switch_finger}]       ;# rings 0.75 apart
set switch_top    [expr {[array_y 0] - 6.325 - $switch_finger / 2.0}]
set vss_spine     3.0     ;# right of the column centre
set gate_drop0    3.62
set drop_pitch    0.6

proc switch_y {k} { global switch_top switch_pitch; return [expr {$switch_top - $k * $switch_pitch}] }

set res_top      [expr {[switch_y 3] - 3.6 - ($switch_finger - 2.25) / 2.0}]
set res_length   60.0
set res_step     0.8      ;# each slot's resistor 0.8 um lower than the one before

# Resistor of each lane slot, right of the column centre (um). A body is the
# unit's node for capacitance, so codes keep 3.6 um or more between their
# resistors, and one code's two 2 um apart. The code_b drops below stay
# 0.29 or more from the spine and the previous column's gate drops.
set res_offsets(1) {2.4 0.4 -5.0 -7.0}
set res_offsets(2) {2.4 0.4 -3.3 -7.0}
set bus_top      [expr {$res_top - $res_length - 0.56 - 3 * $res_step - 2.5}]
set bus_pitch    1.2
set bus_names    {vss code3 code2 code1 code0 half_step code3_b code2_b code1_b code0_b half_step_b vdd}
set index 0
foreach net $bus_names {
    set bus($net) [expr {$bus_top - $index * $bus_pitch}]
    incr index
}
set bank_bus_x1 [expr {[array_x 0] - 34.0}]
set bank_bus_x2 [expr {[array_x 5] + 40.0}]
foreach net $bus_names { hwire metal3 $bus($net) $bank_bus_x1 $bank_bus_x2 }

foreach unit [array names unit_at] {
    lassign $unit_at($unit) column k
    set x [array_x $column]
    set y [switch_y $k]
    set nf 2
    set finger [expr {$unit eq "uh" ? $switch_finger / 2.0 : $switch_finger}]
    set code [expr {$unit eq "uh" ? "half_step" : "code[string index $unit 1]"}]
    # half the drain strips' Via1 and Metal2, as their side coupling to the
    # source strips is off capacitance on the tank
    mos sg13_lv_nmos xsw$unit $x $y $nf $finger 1 viadrn 50
    set lane [lane_x $column $k]

    # drain to the lane, source and ring to the spine
    lassign [strap $x $y $nf 1 [expr {$y - 0.2}] [expr {$y + 0.2}]] left right
    rect metal3 [expr {$lane - 0.15}] [expr {$y - 0.2}] $left [expr {$y + 0.2}]
    via 3 $lane $y
    strap $x $y $nf 0 [expr {$y - 0.8}] [expr {$y - 0.45}]
    set ring_x [expr {$x + $nf / 2.0 * $finger_pitch + $ring_gap}]
    rect metal1 [expr {$ring_x - 0.15}] [expr {$y - 0.75}] [expr {$ring_x + 0.15}] [expr {$y - 0.2}]
    stack 1 3 $ring_x [expr {$y - 0.475}]
    set spine [expr {$x + $vss_spine}]
    rect metal3 $x [expr {$y - 0.8}] [expr {$spine + 0.15}] [expr {$y - 0.45}]
    rect metal3 [expr {$ring_x - 0.15}] [expr {$y - 0.8}] [expr {$spine + 0.15}] [expr {$y - 0.225}]
    via 3 $spine [expr {$y - 0.475}]

    # gate to its code bus
    set gate_y [gate_via $x $y $finger -1]
    set gate_x [expr {$x + $gate_drop0 + $k * $drop_pitch}]
    hwire metal3 $gate_y $x $gate_x 0.3
    drop $gate_x $gate_y $bus($code)
}

foreach column {0 5} {
    vwire metal4 $dummy_line($column) [array_y 5] $bus(vss) $drop_width
    via 3 $dummy_line($column) $bus(vss)
}

# one vss spine a column, from its top switch to the bus
for {set column 1} {$column <= 4} {incr column} {
    set spine [expr {[array_x $column] + $vss_spine}]
    vwire metal4 $spine [expr {[switch_y 0] - 0.475}] $bus(vss) $drop_width
    via 3 $spine $bus(vss)
}

# lanes from the unit down past the switches to the resistor tops
foreach unit [array names unit_at] {
    lassign $unit_at($unit) column k
    set upper [array_lane_x $column $k]
    set lower [lane_x $column $k]
    set y_top [expr {[array_y [expr {$k + 1}]]}]
    set y_jog [jog_y $column $k]
    set y_end [expr {$res_top - [lane_slot $column $k] * $res_step}]
    vwire metal4 $upper $y_top $y_jog $lane_width
    hwire metal4 $y_jog $upper $lower $lane_width
    vwire metal4 $lower $y_jog $y_end $lane_width
}

# ------------------------------------------------------------------------------
# Drain resistors
# ------------------------------------------------------------------------------
# No guard ring: rppd is P+ poly over the field, tied by the substrate that
# the switches' rings hold at vss.
foreach unit [array names unit_at] {
    lassign $unit_at($unit) column k
    set slot [lane_slot $column $k]
    set x [expr {[array_x $column] + [lindex $res_offsets([gap_kind $column]) $slot]}]
    set top [expr {$res_top - $slot * $res_step}]
    set y [expr {$top - $res_length / 2.0 - 0.28}]
    set code_b [expr {$unit eq "uh" ? "half_step_b" : "code[string index $unit 1]_b"}]
    place rppd xru$unit $x $y w 0.5 l $res_length bar 0 guard 0
    set r1_y [res_terminal $x $y $res_length 1]
    set r2_y [res_terminal $x $y $res_length -1]
    set lane [lane_x $column $k]
    hwire metal3 $r1_y $lane $x 0.3
    via 3 $lane $r1_y
    drop $x $r2_y $bus($code_b)
}

# ------------------------------------------------------------------------------
# Complement inverters, left of the array under the dummy column
# ------------------------------------------------------------------------------
set inv_y   [expr {$bus(vdd) - 4.0}]
set inv_x   [expr {[array_x 0] + 3.0}]
set inv_pitch 3.2
foreach {code code_b} {code3 code3_b code2 code2_b code1 code1_b code0 code0_b half_step half_step_b} {
    set suffix [expr {$code eq "half_step" ? "h" : [string index $code 4]}]
    mos sg13_lv_pmos xinp$suffix $inv_x $inv_y 1 1.0 1
    mos_drops $inv_x $inv_y 1 1.0 $bus($code_b) $bus($code) $bus(vdd) $bus(vdd)
    set inv_x [expr {$inv_x - $inv_pitch}]
}
set inv_x [expr {$inv_x - 1.5}]
foreach {code code_b} {code3 code3_b code2 code2_b code1 code1_b code0 code0_b half_step half_step_b} {
    set suffix [expr {$code eq "half_step" ? "h" : [string index $code 4]}]
    mos sg13_lv_nmos xinn$suffix $inv_x $inv_y 1 1.0 1
    mos_drops $inv_x $inv_y 1 1.0 $bus($code_b) $bus($code) $bus(vss) $bus(vss)
    set inv_x [expr {$inv_x - $inv_pitch}]
}

# ------------------------------------------------------------------------------
# Fixed capacitance, right of the array
# ------------------------------------------------------------------------------
# The cap grows right and down from its top left corner, which stays on the
# tank bar. Sides from 26 to 31 um fit as drawn.
set cfix_side     28.0
set return_height 5.0     ;# Metal5 sheet under the bottom plate
set cfix_x [expr {[array_x 5] + 7.0 + $cfix_side / 2.0 + 1.5}]
set cfix_y [expr {$bar_y1 + 1.0 - ($cfix_side / 2.0 - 0.2)}]
place cap_cmim xcfix $cfix_x $cfix_y w $cfix_side l $cfix_side
rect metal6 $spine_x1 $bar_y1 $cfix_x $bar_y2

# vdd return
# The bottom plate carries the tank's circulating current, so its Metal5 runs
# on below the cap as a sheet as wide as the plate, which holds a vdd port of
# its own. The narrow drop to the bus only ties the inverters' supply.
set plate_x1 [expr {$cfix_x - $cfix_side / 2.0 - 0.6}]
set plate_x2 [expr {$cfix_x + $cfix_side / 2.0 + 0.6}]
set plate_y1 [expr {$cfix_y - $cfix_side / 2.0 - 0.6}]
rect metal5 $plate_x1 [expr {$plate_y1 - $return_height}] $plate_x2 [expr {$plate_y1 + 0.6}]
set tab_y [expr {$plate_y1 - $return_height / 2.0}]
via 4 $cfix_x $tab_y
drop $cfix_x $tab_y $bus(vdd)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
port_label tank metal6 [expr {$spine_x1 + 1.0}] [array_y 3]
port_label vdd metal5 [expr {$cfix_x - $cfix_side / 4.0}] $tab_y
foreach net {code3 code2 code1 code0 half_step vdd vss} {
    port_label $net metal3 [expr {$bank_bus_x1 + 0.5}] $bus($net)
}

finish tune_bank
quit -noprompt
