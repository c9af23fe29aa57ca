# Foudra main array layout

# Unit devices, one side, in the order of the unit schematic. Strips are the source and
# drain nets from left to right on side p, and switches take gate contacts at both ends.
# name kind W L nf strips gate
set unit_devices {
    M1  pfet 1.0   0.15 1 {d vdd}       drv
    M2  pfet 0.42  0.15 1 {d vdd}       en
    M3  nfet 1.0   0.15 1 {d x}         en
    M4  nfet 1.0   0.15 1 {x vss}       drv
    M5  pfet 2.0   0.15 1 {vdd kp}      d
    M6  nfet 1.2   0.15 1 {vss kp}      d
    M7  nfet 0.8   0.15 1 {vss kp}      gn
    M8  pfet 1.0   0.15 1 {kn vdd}      d
    M9  pfet 3.6   0.15 1 {vdd kn}      gp
    M10 nfet 0.7   0.15 1 {kn vss}      d
    M11 pfet 4.6   0.15 1 {vdd gp}      kp
    M12 nfet 2.6   0.15 1 {vss gp}      kp
    M13 pfet 2.6   0.15 1 {gn vdd}      kn
    M14 nfet 1.0   0.15 1 {gn vss}      kn
    M15 pfet 16    0.15 2 {vdd bot vdd} gp
    M16 nfet 5.3   0.15 1 {vss bot}     gn
}
set switches {M15 M16}

# Columns of a side from its left edge, PMOS below NMOS: the kp inverter on d, the two
# feedback devices, the PMOS gate driver, the switches, the NMOS gate driver, the kn
# inverter on d, and the en and drv halves of the enable gate. M9 pulls kn up on gp and
# M7 pulls kp down on gn, so they share the column left of the PMOS gate driver, where
# gp and gn both pass.
set columns {
    {M5 M6}
    {M9 M7}
    {M11 M12}
    {M15 M16}
    {M13 M14}
    {M8 M10}
    {M2 M3}
    {M1 M4}
}

# Net that crosses the rows in the gap before each column and after the last, - for none.
# A switch's gate net takes a gap next to it, so that its far gate contact reaches it.
set lanes {- - kp gp gn kn d drv -}

# Tracks of each channel; nets on one track must not overlap. The strip channels list
# their tracks from the devices outwards, the shared gate channel from the PMOS row up.
# Where a column's two gates differ, the PMOS gate's track must lie below the NMOS
# gate's. kp lies within the spans of gp and gn, so each of the three takes a track of
# its own. The en track of side p runs across side m to the spine, so en has a track to
# itself.
set channels {
    low      {{kp gp gn d} {kn}}
    gates    {{d drv} {gp} {gn kn} {kp} {en}}
    strips_n {{kp gp gn kn d} {x}}
}

# Unit capacitor, one a side, its bottom plate 0.3 um inside the left edge of the side.
# The plate keeps plate_gap from the gate channel's first track above it and from the vdd
# rail below it, so that it lies over neither.
set mim_size 5.95
set mim_left 0.3
set plate_gap 0.6

# Common-centroid grid as seen from above, top row first: enable bit of each slot, - for an empty slot
set grid {
    {8 7 7 8}
    {6 5 5 6}
    {3 2 2 3}
    {4 1 - 4}
    {4 0 1 4}
    {3 2 2 3}
    {6 5 5 6}
    {8 7 7 8}
}

set pitch 0.6
set gap 0.6
set track_width 0.3
set rail_width 0.6

# Drive rails on met5, clear of the met4 that carries the top plates
set drive_width 1.6
set drive_clearance 1.0

# Work in internal units of 5 nm
snap internal
proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

# Draw via1 with met1 extended along a vertical stub and met2 along a track
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# Draw via2 with met2 along a track and met3 along a vertical bar
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}

# Draw via3 with met3 and met4 around it
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw via4 with met4 and met5 around it
proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# Measure the bounding box of one layer in the cell being edited, in um
proc extent {layer} {
    select clear
    box values -100000 -100000 100000 100000
    select area $layer
    set values [select bbox]
    select clear
    if {[llength $values] != 4} { error "extent: no $layer in the cell" }
    return [lmap value $values { expr {$value / 200.0} }]
}

# Strip centres of a device, left to right
proc strip_xs {nf} {
    if {$nf == 1} { return {-0.22 0.22} }
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {($k - $nf / 2.0) * 0.48}] }
    return $xs
}

# Draw a bar of poly, li and met1 across the gate contacts of several fingers
proc gate_bar {nf y} {
    set first [expr {(0.5 - $nf / 2.0) * 0.48}]
    set last [expr {-$first}]
    rect poly [expr {$first - 0.165}] [expr {$y - 0.165}] [expr {$last + 0.165}] [expr {$y + 0.165}]
    rect locali [expr {$first - 0.165}] [expr {$y - 0.085}] [expr {$last + 0.165}] [expr {$y + 0.085}]
    rect metal1 [expr {$first - 0.145}] [expr {$y - 0.115}] [expr {$last + 0.145}] [expr {$y + 0.115}]
}

# Generate one device cell with the kit generator and measure it. The gate contact that
# faces the gate channel is on top for PMOS and at the bottom for NMOS, and a switch takes
# one at the far end too. Distances are measured outwards from the facing contact: strip
# ends, far gate contact (0 for none) and the farthest poly.
proc device_cell {kind w l nf both} {
    global device_cells
    set cell [format "foudra_main_array_%s_w%s_l%s_nf%d%s" $kind [string map {. p} $w] \
        [string map {. p} $l] $nf [expr {$both ? "_both" : ""}]]
    if {[info exists device_cells($cell)]} { return $cell }
    if {$l != 0.15} { error "device_cell $kind: the strip offsets below hold for L = 0.15 um only" }
    load $cell
    snap internal
    box values 0 0 0 0
    set device sky130_fd_pr__${kind}_01v8
    set finger [expr {double($w) / $nf}]
    set pfet [expr {$kind eq "pfet"}]

    # Place the gate contacts; min_allc 0 stops the generator alternating them, and the
    # bars below join them
    set params [dict merge [sky130::${device}_defaults] [list w $finger l $l nf $nf \
        topc [expr {$pfet || $both}] botc [expr {!$pfet || $both}] min_allc 0 guard 0]]
    sky130::${device}_draw $params
    lassign [extent polycont] pad_x1 pad_y1 pad_x2 pad_y2
    lassign [extent [expr {$pfet ? "pdiffc" : "ndiffc"}]] contact_x1 contact_y1 contact_x2 contact_y2
    lassign [extent poly] poly_x1 poly_y1 poly_x2 poly_y2
    if {$pfet} {
        set near_y [expr {$pad_y2 - 0.085}]
        set far_y [expr {$pad_y1 + 0.085}]
        set distances [list [expr {$near_y - $contact_y2}] [expr {$near_y - $contact_y1}] \
            [expr {$both ? $near_y - $far_y : 0}] [expr {$near_y - $poly_y1}]]
    } else {
        set near_y [expr {$pad_y1 + 0.085}]
        set far_y [expr {$pad_y2 - 0.085}]
        set distances [list [expr {$contact_y1 - $near_y}] [expr {$contact_y2 - $near_y}] \
            [expr {$both ? $far_y - $near_y : 0}] [expr {$poly_y2 - $near_y}]]
    }
    if {$nf > 1} {
        gate_bar $nf $near_y
        if {$both} { gate_bar $nf $far_y }
    }
    set half_width [expr {[lindex [strip_xs $nf] end] + 0.145}]
    set device_cells($cell) [list $half_width {*}$distances $near_y]
    return $cell
}

# Draw a tap strip with ties up or down to its rail at the given places
proc tap_strip {kind x1 x2 y rail_y ties} {
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    foreach x $ties {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        set beyond [expr {$y > $rail_y ? 0.145 : -0.145}]
        rect metal1 [expr {$x - 0.115}] [expr {$y + $beyond}] [expr {$x + 0.115}] $rail_y
        via1 $x $rail_y
    }
}

# Place side m as a copy of side p, to its right
proc side_x {side x} {
    global side_width
    return [expr {$side eq "p" ? $x : $side_width + $x}]
}

# Unit cell
proc draw_unit {} {
    global unit_devices switches columns lanes channels mim_size mim_left pitch gap track_width rail_width plate_gap
    global drive_width drive_clearance
    global device_cells unit_width unit_height en_bus_y rail_y mim_place en_spine_x side_width drive_place

    # Generate the device cells
    foreach {name kind w l nf strips gate} $unit_devices {
        set both [expr {$name in $switches}]
        set device($name) [list [device_cell $kind $w $l $nf $both] $kind $nf $strips $gate $both]
    }
    load foudra_main_array_mim
    snap internal
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $mim_size l $mim_size]]
    load foudra_main_array_unit
    snap internal

    # Place the columns of side p from its left edge, a gap before each and after the last
    set x 0.2
    set lane_x {}
    set column_x {}
    foreach column $columns {
        lappend lane_x [expr {$x + $gap / 2}]
        set half 0
        foreach name $column {
            set half [expr {max($half, [lindex $device_cells([lindex $device($name) 0]) 0])}]
        }
        lappend column_x [expr {$x + $gap + $half}]
        set x [expr {$x + $gap + 2 * $half}]
    }
    lappend lane_x [expr {$x + $gap / 2}]
    set side_width [expr {$x + $gap + 0.2}]
    set unit_width [expr {2 * $side_width + 0.5}]
    set en_spine_x [expr {2 * $side_width + 0.25}]

    # Stack the unit from the bottom: n-tap, vdd rail, PMOS strip channel, PMOS row, the
    # shared gate channel, NMOS row, NMOS strip channel, vss rail, p-tap, en bus. Each row
    # faces the gate channel with its gate contacts on one line. A switch runs outwards
    # through the strip channel and the rail, which meet its strips on vias, and its far
    # gate contact lies inside the tap.
    set gate_tracks [dict get $channels gates]

    # Measure the capacitor's plate from the PMOS gate line: its top edge and its bottom edge outwards
    set plate_half [expr {$mim_size / 2 + 0.2}]
    set plate_high [expr {$pitch - $track_width / 2 - $plate_gap}]
    set plate_low [expr {2 * $plate_half - $plate_high}]
    foreach kind {pfet nfet} strip_channel {low strips_n} {
        set small_far 0
        set poly_far 0
        foreach {name k w l nf strips gate} $unit_devices {
            if {$k ne $kind} { continue }
            lassign $device_cells([lindex $device($name) 0]) half strip_near strip_far far_gate farthest
            if {$name ni $switches} { set small_far [expr {max($small_far, $strip_far)}] }
            set poly_far [expr {max($poly_far, $farthest)}]
        }
        set tracks [dict get $channels $strip_channel]
        set k 0
        foreach track $tracks {
            foreach net $track { set outward($strip_channel,$net) [expr {$small_far + 0.5 + $pitch * $k}] }
            incr k
        }
        set rail_out($kind) [expr {$small_far + 0.5 + $pitch * ($k - 1) + 0.65}]
        # Move the vdd rail out from under the plate
        if {$kind eq "pfet"} {
            set rail_out($kind) [expr {max($rail_out($kind), $plate_low + $plate_gap + $rail_width / 2)}]
        }
        foreach name $switches {
            lassign $device($name) cell k
            if {$k ne $kind} { continue }
            set strip_far [lindex $device_cells($cell) 2]
            if {$strip_far < $rail_out($kind) + 0.25} {
                error "$name is too short to reach the rail of its strip channel ($strip_far against $rail_out($kind))"
            }
        }
        set tap_out($kind) [expr {max($rail_out($kind) + 0.7, $poly_far + 0.45)}]
    }
    set direction(pfet) -1
    set direction(nfet) 1
    set gate_line(pfet) [expr {0.4 + $tap_out(pfet)}]
    set gate_line(nfet) [expr {$gate_line(pfet) + $pitch * ([llength $gate_tracks] + 1)}]
    set k 0
    foreach track $gate_tracks {
        foreach net $track { set track_y(gates,$net) [expr {$gate_line(pfet) + $pitch * ($k + 1)}] }
        incr k
    }
    foreach kind {pfet nfet} strip_channel {low strips_n} rail {vdd vss} {
        foreach track [dict get $channels $strip_channel] {
            foreach net $track {
                set track_y($strip_channel,$net) [expr {$gate_line($kind) + $direction($kind) * $outward($strip_channel,$net)}]
            }
        }
        set rail_y($rail) [expr {$gate_line($kind) + $direction($kind) * $rail_out($kind)}]
        set tap_y($kind) [expr {$gate_line($kind) + $direction($kind) * $tap_out($kind)}]
    }
    set y [expr {$tap_y(nfet) + 0.6}]
    for {set bit 0} {$bit < 9} {incr bit} {
        set en_bus_y($bit) [expr {$y + $pitch * $bit}]
    }
    set unit_height [expr {$en_bus_y(8) + $pitch}]

    # Place the unit capacitor over the PMOS row, its plate between the vdd rail and the
    # gate channel. The generator centres the capacitor 0.73 um left of the cell origin,
    # and the plate's tab with its met4 pad runs out to 3.9 um right of it.
    set mim_offset [expr {$mim_left + 3.905}]
    set my [expr {$gate_line(pfet) + $plate_high - $plate_half}]

    # Find where each switch's bot strip rises to met3: for the PMOS switch between the
    # vdd rail and the capacitor, 0.1 um clear of it (capm.8), and for the NMOS switch at
    # the gate channel end of its strip
    foreach name $switches {
        lassign $device($name) cell kind
        lassign $device_cells($cell) half strip_near
        if {$kind eq "pfet"} {
            set bot_stack($kind) [expr {$rail_y(vdd) + $rail_width / 2 + 0.33}]
        } else {
            set bot_stack($kind) [expr {$gate_line(nfet) + $strip_near + 0.2}]
            if {$bot_stack($kind) < $track_y(gates,en) + $track_width / 2 + 0.28} {
                error "$name: its bot via meets the en track"
            }
        }
        if {abs($bot_stack($kind) - $my) < $mim_size / 2 + 0.25} {
            error "$name: its bot via comes within 0.1 um of the capacitor"
        }
    }

    # Put the drive rail over the drive lane, clear of the capacitors' met4 on both sides
    set drive_x [lindex $lane_x [lsearch $lanes drv]]
    set drive_y $track_y(gates,drv)
    set clear_left [expr {$drive_x - $drive_width / 2 - ($mim_offset + 3.885)}]
    set clear_right [expr {$side_width + $mim_offset - 3.51 - ($drive_x + $drive_width / 2)}]
    if {min($clear_left, $clear_right) < $drive_clearance} {
        error "drive rail at $drive_x is [format %.2f [expr {min($clear_left, $clear_right)}]] um from a capacitor's met4"
    }

    # Check the order of the two gate tracks in a column whose gates differ
    foreach column $columns {
        lassign $column lower upper
        set lower_gate [lindex $device($lower) 4]
        set upper_gate [lindex $device($upper) 4]
        if {$lower_gate ne $upper_gate && $track_y(gates,$lower_gate) >= $track_y(gates,$upper_gate) - 0.5} {
            error "$lower and $upper: the track of $lower_gate must lie below the track of $upper_gate"
        }
    }

    foreach side {p m} {
        # Place the devices with their facing gate contacts on the gate line
        foreach column $columns cx $column_x {
            foreach name $column {
                lassign $device($name) cell kind nf strips gate both
                lassign $device_cells($cell) half strip_near strip_far far_gate farthest near_y
                set strip_channel [expr {$kind eq "pfet" ? "low" : "strips_n"}]
                set out $direction($kind)
                set line $gate_line($kind)
                set centre [side_x $side $cx]
                place $cell $centre [expr {$line - $near_y}]

                # Run a stub from each strip out to its track or rail, or for a switch
                # drop a via where the track or rail crosses the strip
                foreach dx [strip_xs $nf] net $strips {
                    set sx [expr {$centre + $dx}]
                    if {$net eq "vdd" || $net eq "vss"} {
                        set ty $rail_y($net)
                    } elseif {$net eq "bot"} {
                        set ty $bot_stack($kind)
                        set bot_x($kind) $sx
                    } else {
                        set ty $track_y($strip_channel,$net)
                        lappend reach($strip_channel,$net) $sx
                    }
                    if {$both} {
                        set distance [expr {($ty - $line) * $out}]
                        if {$distance < $strip_near + 0.18 || $distance > $strip_far - 0.18} {
                            error "side $side, $name: $net at $ty misses the strip"
                        }
                    } else {
                        rect metal1 [expr {$sx - 0.115}] $ty [expr {$sx + 0.115}] [expr {$line + $out * ($strip_far - 0.1)}]
                    }
                    via1 $sx $ty
                }

                # Run the gate into the gate channel, and join a far gate contact to the gate's lane
                set ty $track_y(gates,$gate)
                lappend reach(gates,$gate) $centre
                rect metal1 [expr {$centre - 0.115}] [expr {$line + $out * 0.1}] [expr {$centre + 0.115}] $ty
                via1 $centre $ty
                if {$both} {
                    set lane [lsearch $lanes $gate]
                    set lx [side_x $side [lindex $lane_x $lane]]
                    if {abs($lx - $centre) > $half + $gap} { error "side $side, $name: no lane for $gate next to it" }
                    set by [expr {$line + $out * $far_gate}]
                    rect metal1 $lx [expr {$by - 0.115}] $centre [expr {$by + 0.115}]
                    set lane_end($side,$gate) [expr {$by + $out * 0.115}]
                }
            }
        }

        # Cross the rows in the lanes, with a via at every track of the net
        foreach net $lanes lx $lane_x {
            if {$net eq "-"} { continue }
            set x [side_x $side $lx]
            set ys {}
            foreach {channel tracks} $channels {
                if {[info exists track_y($channel,$net)]} {
                    lappend ys $track_y($channel,$net)
                    lappend reach($channel,$net) $x
                }
            }
            foreach ty $ys { via1 $x $ty }
            if {[info exists lane_end($side,$net)]} { lappend ys $lane_end($side,$net) }
            rect metal1 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
        }

        # Draw an n-tap below the PMOS row and a p-tap above the NMOS row, tied in the
        # gaps that carry no lane
        set ties {}
        foreach net $lanes lx $lane_x {
            if {$net eq "-"} { lappend ties [side_x $side $lx] }
        }
        set x1 [side_x $side [expr {[lindex $lane_x 0] - 0.1}]]
        set x2 [side_x $side [expr {[lindex $lane_x end] + 0.1}]]
        tap_strip n $x1 $x2 $tap_y(pfet) $rail_y(vdd) $ties
        tap_strip p $x1 $x2 $tap_y(nfet) $rail_y(vss) $ties

        # Place the unit capacitor, and run the switches' bot strips up on met3 into the
        # rim of its plate. Met3 that does not merge with the rim must keep 1.34 um from
        # the capacitor (capm.11), so each bar ends 0.1 um inside the rim.
        set mx [side_x $side $mim_offset]
        place foudra_main_array_mim $mx $my
        set mim_x($side) $mx
        foreach kind {pfet nfet} {
            via2 $bot_x($kind) $bot_stack($kind)
            set rim [expr {$my + $direction($kind) * ($plate_half - 0.1)}]
            rect metal3 [expr {$bot_x($kind) - 0.165}] $bot_stack($kind) [expr {$bot_x($kind) + 0.165}] $rim
        }

        # Lift the drive lane to met5, where the array runs the rail
        set dx [side_x $side $drive_x]
        via2 $dx $drive_y
        via3 $dx $drive_y
        rect metal3 [expr {$dx - 0.19}] [expr {$drive_y - 0.35}] [expr {$dx + 0.19}] [expr {$drive_y + 0.35}]
        via4 $dx $drive_y

        # Join the en track to the spine
        lappend reach(gates,en) $en_spine_x

        # Draw each track between its outermost stubs, and check that no two nets of a track meet
        foreach {channel tracks} $channels {
            foreach track $tracks {
                set spans {}
                foreach net $track {
                    if {![info exists reach($channel,$net)]} { continue }
                    set xs $reach($channel,$net)
                    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
                    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
                    foreach other_span $spans {
                        lassign $other_span other o1 o2
                        if {$x1 < $o2 + 0.14 && $o1 < $x2 + 0.14} {
                            error "side $side, $channel: $net ($x1 to $x2) and $other ($o1 to $o2) overlap on one track"
                        }
                    }
                    lappend spans [list $net $x1 $x2]
                    set ty $track_y($channel,$net)

                    # Check that the track passes clear of each bot via's met2
                    foreach kind {pfet nfet} {
                        set bx $bot_x($kind)
                        if {$x1 < $bx + 0.19 && $bx - 0.19 < $x2 && abs($ty - $bot_stack($kind)) < 0.43} {
                            error "side $side, $channel: $net runs across the bot via of the $kind switch"
                        }
                    }
                    rect metal2 $x1 [expr {$ty - $track_width / 2}] $x2 [expr {$ty + $track_width / 2}]
                }
            }
        }
        array unset reach
    }

    # Draw one nwell over both PMOS rows, out to the cell edges so that abutted units merge
    rect nwell -0.05 [expr {$tap_y(pfet) - 0.4}] [expr {$unit_width + 0.05}] [expr {$gate_line(pfet) + 0.4}]

    # Run the supply rails across the whole cell, so that abutted units join
    foreach net {vdd vss} {
        rect metal2 0 [expr {$rail_y($net) - $rail_width / 2}] $unit_width [expr {$rail_y($net) + $rail_width / 2}]
    }

    # Run the en spine from the gate channel up through the bus, where the array picks its bit with one via
    rect metal1 [expr {$en_spine_x - 0.115}] $track_y(gates,en) [expr {$en_spine_x + 0.115}] [expr {$en_bus_y(8) + 0.18}]
    via1 $en_spine_x $track_y(gates,en)
    set mim_place [list $mim_x(p) $mim_x(m) $my]
    set drive_place [list $drive_x [expr {$side_width + $drive_x}] $drive_y]
    puts "side [format %.2f $side_width] um wide, PMOS gate line at [format %.2f $gate_line(pfet)], NMOS at [format %.2f $gate_line(nfet)]"
}

# Rails-only cell for an empty slot
proc draw_empty {} {
    global unit_width rail_y rail_width
    load foudra_main_array_empty
    snap internal
    foreach net {vdd vss} {
        rect metal2 0 [expr {$rail_y($net) - $rail_width / 2}] $unit_width [expr {$rail_y($net) + $rail_width / 2}]
    }
}

puts "drawing the unit cell"
draw_unit
draw_empty
puts "unit cell [format %.2f $unit_width] x [format %.2f $unit_height] um"

# Array
puts "placing [llength [concat {*}$grid]] slots"
load foudra_main_array
snap internal
set rows [llength $grid]
set columns [llength [lindex $grid 0]]
set bars {vss vdd en8 en7 en6 en5 en4 en3 en2 en1 en0}
set bar_pitch 1.2
# Keep the bars 1.2 um clear of the unit capacitors' bottom plates in the first column (capm.2b_a)
set bar_x0 [expr {-$bar_pitch * [llength $bars] - 1.0}]
lassign $mim_place mim_xp mim_xm mim_y
lassign $drive_place drive_xp drive_xm drive_y
set strap_width 4.0
set strap_offset -0.73
set array_top [expr {$rows * $unit_height}]
set array_width [expr {$columns * $unit_width}]

# Place the units, pick each unit's enable bit, and extend the row's rails to the bars
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row * $unit_height}]
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$column * $unit_width}]
        set bit [lindex $grid [expr {$rows - 1 - $row}] $column]
        if {$bit eq "-"} {
            place foudra_main_array_empty $x0 $y0
        } else {
            place foudra_main_array_unit $x0 $y0
            via1 [expr {$x0 + $en_spine_x}] [expr {$y0 + $en_bus_y($bit)}]
        }
    }
    for {set bit 0} {$bit < 9} {incr bit} {
        set ty [expr {$y0 + $en_bus_y($bit)}]
        rect metal2 [expr {$bar_x0 - 0.3}] [expr {$ty - $track_width / 2}] $array_width [expr {$ty + $track_width / 2}]
    }
    foreach net {vss vdd} {
        set ty [expr {$y0 + $rail_y($net)}]
        rect metal2 [expr {$bar_x0 - 0.3}] [expr {$ty - $rail_width / 2}] 0 [expr {$ty + $rail_width / 2}]
    }
    foreach net $bars {
        set bx [expr {$bar_x0 + $bar_pitch * [lsearch $bars $net] + $bar_pitch / 2}]
        if {[regexp {^en([0-8])$} $net -> bit]} {
            via2 $bx [expr {$y0 + $en_bus_y($bit)}]
        } else {
            via2 $bx [expr {$y0 + $rail_y($net)}]
        }
    }
}

# Draw the met3 bars at the left edge and label them as ports
foreach net $bars {
    set bx [expr {$bar_x0 + $bar_pitch * [lsearch $bars $net] + $bar_pitch / 2}]
    rect metal3 [expr {$bx - 0.3}] 0 [expr {$bx + 0.3}] $array_top
    if {[regexp {^en([0-8])$} $net -> bit]} { set net "en\[$bit\]" }
    box values [u [expr {$bx - 0.3}]] [u [expr {$array_top - 1.0}]] [u [expr {$bx + 0.3}]] [u $array_top]
    label $net c metal3
    port make
}

# Strap the top plates on met4, joining top_p above the array and top_m below
set strap_half [expr {$strap_width / 2}]
for {set column 0} {$column < $columns} {incr column} {
    set x0 [expr {$column * $unit_width}]
    set xp [expr {$x0 + $mim_xp + $strap_offset}]
    set xm [expr {$x0 + $mim_xm + $strap_offset}]
    rect metal4 [expr {$xp - $strap_half}] [expr {$mim_y - 3.0}] [expr {$xp + $strap_half}] [expr {$array_top + 3.0}]
    rect metal4 [expr {$xm - $strap_half}] -3.0 [expr {$xm + $strap_half}] [expr {$array_top - $unit_height + $mim_y + 3.0}]
}
rect metal4 0 [expr {$array_top + 1.0}] $array_width [expr {$array_top + 3.0}]
rect metal4 0 -3.0 $array_width -1.0
box values 0 [u [expr {$array_top + 1.0}]] [u 2.0] [u [expr {$array_top + 3.0}]]
label top_p c metal4
port make
box values 0 [u -3.0] [u 2.0] [u -1.0]
label top_m c metal4
port make

# Run the drive rails on met5 down each column of units, p_drv from a bar above the
# top-plate bar and m_drv from a bar below the other
set drive_half [expr {$drive_width / 2}]
set p_bar [list [expr {$array_top + 4.0}] [expr {$array_top + 4.0 + $drive_width}]]
set m_bar [list [expr {-4.0 - $drive_width}] -4.0]
for {set column 0} {$column < $columns} {incr column} {
    set x0 [expr {$column * $unit_width}]
    set xp [expr {$x0 + $drive_xp}]
    set xm [expr {$x0 + $drive_xm}]
    rect metal5 [expr {$xp - $drive_half}] [expr {$drive_y - $drive_half}] [expr {$xp + $drive_half}] [lindex $p_bar 1]
    rect metal5 [expr {$xm - $drive_half}] [lindex $m_bar 0] [expr {$xm + $drive_half}] \
        [expr {$array_top - $unit_height + $drive_y + $drive_half}]
}
set last [expr {($columns - 1) * $unit_width}]
rect metal5 [expr {$drive_xp - $drive_half}] [lindex $p_bar 0] [expr {$last + $drive_xp + $drive_half}] [lindex $p_bar 1]
rect metal5 [expr {$drive_xm - $drive_half}] [lindex $m_bar 0] [expr {$last + $drive_xm + $drive_half}] [lindex $m_bar 1]
box values [u [expr {$drive_xp - $drive_half}]] [u [lindex $p_bar 0]] [u [expr {$drive_xp + $drive_half}]] [u [lindex $p_bar 1]]
label p_drv c metal5
port make
box values [u [expr {$drive_xm - $drive_half}]] [u [lindex $m_bar 0]] [u [expr {$drive_xm + $drive_half}]] [u [lindex $m_bar 1]]
label m_drv c metal5
port make

puts "array [format %.2f [expr {$array_width - $bar_x0 + 0.3}]] x [format %.2f [expr {$array_top + 4.0 + 2 * $drive_width + 4.0}]] um"
puts "writing foudra_main_array.gds"
gds write foudra_main_array.gds
quit -noprompt
