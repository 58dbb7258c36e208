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
proc via {n x y} {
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
    set upper [expr {$n + 1}]
    rect metal$n     [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal$upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    set half [expr {$via_size / 2.0}]
    rect via$n [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# Metal4 from a Metal3 point down or up to a Metal3 bus
proc drop {x y1 y2} {
    global drop_width
    via 3 $x $y1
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

proc mos {type name x y nf finger_width guard} {
    place $type $name $x $y w $finger_width l 0.13 nf $nf guard $guard conn_gates 1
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
proc gate_via {x y finger_width side} {
    global bar_offset
    set by [expr {$y + $side * ($finger_width / 2.0 + $bar_offset)}]
    rect via2 [expr {$x - 0.15}] [expr {$by - 0.1}] [expr {$x + 0.15}] [expr {$by + 0.1}]
    rect metal3 [expr {$x - 0.2}] [expr {$by - 0.15}] [expr {$x + 0.2}] [expr {$by + 0.15}]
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
    global finger_pitch ring_gap strip_inset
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
# Rows of 7-finger units
# ------------------------------------------------------------------------------
# Row M1: dummy, 8 M1, Mb, 8 M1, dummy, so the mirror sits at the row's
# centre. Row M2: dummy, 8 M2, dummy. 2.5 um fingers, 5 um unit pitch.
set unit_pitch   5.0
set unit_nf      7
set unit_finger  2.5
set row_m1_y     0.0
set row_m2_y    12.0
set row_m1 {dummy m1 m1 m1 m1 m1 m1 m1 m1 mb m1 m1 m1 m1 m1 m1 m1 m1 dummy}
set row_m2 {dummy m2 m2 m2 m2 m2 m2 m2 m2 dummy}

# track heights in a row, from its centre
set track_drain  {0.45 1.0}
set track_source {-1.0 -0.45}
set track_mid    {-0.2 0.2}
set track_gate   -1.47

proc unit_row {prefix y roles} {
    global unit_pitch unit_nf unit_finger track_drain track_source track_mid track_gate
    set index 0
    foreach role $roles {
        set x [expr {2.5 + $index * $unit_pitch}]
        mos sg13_lv_nmos ${prefix}_$index $x $y $unit_nf $unit_finger 0
        set gate_y [expr {$y + $track_gate}]
        switch $role {
            dummy {
                # every terminal shorted on Metal2, then Metal1 to the tie below
                rect metal2 [expr {$x - 1.885}] [expr {$y - 1.615}] [expr {$x + 1.885}] [expr {$y + 1.615}]
                rect metal1 [expr {$x - 1.0}] [expr {$y - 3.0}] [expr {$x + 1.0}] [expr {$y - 1.4}]
            }
            mb {
                # diode connection on Metal2, drain strips up to the top bar
                for {set k 0} {$k <= $unit_nf} {incr k 2} {
                    set sx [strip_x $x $unit_nf $k]
                    rect metal2 [expr {$sx - 0.1}] [expr {$y + 1.0}] [expr {$sx + 0.1}] [expr {$y + 1.4}]
                }
                strap $x $y $unit_nf 1 [expr {$y + [lindex $track_mid 0]}] [expr {$y + [lindex $track_mid 1]}]
                gate_via $x $y $unit_finger 1
            }
            default {
                strap $x $y $unit_nf 0 [expr {$y + [lindex $track_drain 0]}] [expr {$y + [lindex $track_drain 1]}]
                strap $x $y $unit_nf 1 [expr {$y + [lindex $track_source 0]}] [expr {$y + [lindex $track_source 1]}]
                gate_via $x $y $unit_finger -1
            }
        }
        incr index
    }
}

unit_row m1row $row_m1_y $row_m1
unit_row m2row $row_m2_y $row_m2

# row tracks: drain, source and gate across the active units
set m1_x1 7.5;  set m1_x2 87.5
set m2_x1 7.5;  set m2_x2 42.5
proc row_track {y span x1 x2} {
    rect metal3 [expr {$x1 - 1.9}] [expr {$y + [lindex $span 0]}] [expr {$x2 + 1.9}] [expr {$y + [lindex $span 1]}]
}
row_track $row_m1_y $track_drain  $m1_x1 100.5
row_track $row_m1_y $track_source $m1_x1 $m1_x2
hwire metal3 [expr {$row_m1_y + $track_gate}] [expr {-6.0}] [expr {$m1_x2 + 1.8}] 0.3
row_track $row_m2_y $track_drain  $m2_x1 148.0
row_track $row_m2_y $track_source $m2_x1 100.5
hwire metal3 [expr {$row_m2_y + $track_gate}] [expr {-10.0}] [expr {$m2_x2 + 1.8}] 0.3

# substrate ties below, between and above the rows
set tap_y {-3.0 9.0 15.6}
foreach ty $tap_y { tap_strip -0.5 [expr {$ty > 10 ? 50.5 : 95.5}] $ty }
foreach ty $tap_y { rect metal1 -14.5 [expr {$ty - 0.2}] 0.0 [expr {$ty + 0.2}] }

# ------------------------------------------------------------------------------
# Buses under the devices (Metal3)
# ------------------------------------------------------------------------------
set bus_x1 -50.0
set bus_x2 148.0
set bus(gate)    20.0
set bus(iref)    21.2
set bus(vdd)     22.4
set bus(vss)     23.6
set bus(wake)    24.8
set bus(wake_b)  26.0
foreach net {gate iref vdd vss wake wake_b} { hwire metal3 $bus($net) $bus_x1 $bus_x2 }

# trunks from the rows
drop -6.0  [expr {$row_m1_y + $track_gate}] $bus(gate)
drop -10.0 [expr {$row_m2_y + $track_gate}] $bus(vdd)
foreach ty $tap_y { stack 1 3 -14.0 $ty }
drop -14.0 [lindex $tap_y 0] $bus(vss)
foreach ty [lrange $tap_y 1 end] { via 3 -14.0 $ty }

# drain1 joins the M1 drains and the M2 sources right of the rows
drop 100.0 [expr {$row_m1_y + 0.725}] [expr {$row_m2_y - 0.725}]

# mirror: drain and gate up to iref, source down to the tie
set mb_x 47.5
drop [expr {$mb_x + 1.2}] [expr {$row_m1_y + 1.47}] $bus(iref)
hwire metal3 [expr {$row_m1_y + 1.47}] $mb_x [expr {$mb_x + 1.2}] 0.3
drop [expr {$mb_x - 1.0}] $row_m1_y [lindex $tap_y 0]
stack 1 3 [expr {$mb_x - 1.0}] [lindex $tap_y 0]

# ------------------------------------------------------------------------------
# Wake inverter and start-up bypass
# ------------------------------------------------------------------------------
set dev_y 36.0
mos sg13_lv_pmos xwkp -46.0 $dev_y 1 2.0 1
mos_drops -46.0 $dev_y 1 2.0 $bus(wake_b) $bus(wake) $bus(vdd) $bus(vdd)
mos sg13_lv_nmos xwkn -40.0 $dev_y 1 1.0 1
mos_drops -40.0 $dev_y 1 1.0 $bus(wake_b) $bus(wake) $bus(vss) $bus(vss)
mos sg13_lv_nmos xbypn -33.0 $dev_y 2 5.0 1
mos_drops -33.0 $dev_y 2 5.0 $bus(iref) $bus(wake) $bus(gate) $bus(vss)
mos sg13_lv_pmos xbypp -20.0 $dev_y 12 5.0 1
mos_drops -20.0 $dev_y 12 5.0 $bus(iref) $bus(wake_b) $bus(gate) $bus(vdd)

# ------------------------------------------------------------------------------
# Gate feed
# ------------------------------------------------------------------------------
set rfeed_x 0.0
set rfeed_l 18.0
place rppd xrfeed $rfeed_x 45.0 w 0.5 l $rfeed_l bar 0
set r1_y [res_terminal $rfeed_x 45.0 $rfeed_l 1]
set r2_y [res_terminal $rfeed_x 45.0 $rfeed_l -1]
hwire metal3 $r1_y $rfeed_x [expr {$rfeed_x + 1.5}] 0.4
drop [expr {$rfeed_x + 1.5}] $r1_y $bus(iref)
drop $rfeed_x $r2_y $bus(gate)
drop [res_ring_tie $rfeed_x 45.0 0.5 3] 45.0 $bus(vss)

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# The DC block is 45 um square, over the generator's 30 um limit, so it is
# drawn as four 22.5 um plates in parallel (the same area).
proc cap_drops {pads top_bus bottom_bus} {
    lassign $pads tx ty bx by
    if {$top_bus ne {}} { via 3 $tx $ty; drop $tx $ty $top_bus }
    if {$bottom_bus ne {}} { via 3 $bx $by; drop $bx $by $bottom_bus }
}
set pads [cap xcbias 25.0 52.0 r w 20 l 20]
cap_drops $pads $bus(iref) $bus(vss)
set pads [cap xcdec 66.0 57.0 r w 30 l 30]
cap_drops $pads $bus(vdd) $bus(vss)
set pads [cap xcblock 113.0 64.0 r w 22.5 l 22.5 nx 2 ny 2]
cap_drops [list {} {} [lindex $pads 2] [lindex $pads 3]] {} $bus(gate)
lassign $pads tx ty bx by x1 y1 x2 y2
# the generator joins the plates only within a column
set mid_x [expr {($x1 + $x2) / 2.0}]
rect metal5 [expr {$mid_x - 0.5}] [expr {$y1 + 1.0}] [expr {$mid_x + 0.5}] [expr {$y2 - 1.0}]
rect metal6 [expr {$mid_x - 1.5}] [expr {$y1 + 12.0}] [expr {$mid_x + 1.5}] [expr {$y2 - 12.0}]
port_label rf_in metal6 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]

# ------------------------------------------------------------------------------
# Tank damping
# ------------------------------------------------------------------------------
set rdamp_x 148.0
set rdamp_l 83.0
set rdamp_y [expr {$row_m2_y + 0.725 + $rdamp_l / 2.0 + 0.28}]
place rsil xrdamp $rdamp_x $rdamp_y w 1 l $rdamp_l bar 0
set r1_y [res_terminal $rdamp_x $rdamp_y $rdamp_l 1]
set r2_y [res_terminal $rdamp_x $rdamp_y $rdamp_l -1]
hwire metal3 $r1_y $rdamp_x [expr {$rdamp_x - 3.0}] 0.4
drop [expr {$rdamp_x - 3.0}] $r1_y $bus(vdd)
drop [res_ring_tie $rdamp_x $rdamp_y 1.0 3] $rdamp_y $bus(vss)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
port_label rf_s metal3 [expr {$m1_x2 + 1.0}] [expr {$row_m1_y - 0.725}]
port_label tank metal3 [expr {$m2_x2 + 3.0}] [expr {$row_m2_y + 0.725}]
port_label iref metal3 [expr {$bus_x1 + 0.5}] $bus(iref)
port_label wake metal3 [expr {$bus_x1 + 0.5}] $bus(wake)
port_label vdd metal3 [expr {$bus_x1 + 0.5}] $bus(vdd)
port_label vss metal3 [expr {$bus_x1 + 0.5}] $bus(vss)

finish lna_core
