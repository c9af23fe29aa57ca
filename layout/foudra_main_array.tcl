# Foudra main array layout

# Unit devices, one side: strips are the source and drain nets from left to right on side p
# name kind W L nf strips gate
set unit_devices {
    M1  pfet 1.2  0.15 1 {vdd pa}              pdrv
    M3  pfet 1.1  0.15 1 {na vdd}              ndrv
    M5  pfet 5    0.15 1 {vdd pg}              pa
    M6  pfet 5    0.15 1 {vdd pg}              en
    M9  pfet 2.2  0.15 1 {ng vdd}              na
    M10 pfet 2.2  0.15 1 {vdd ng}              en
    M13 pfet 16   0.15 4 {vdd bot vdd bot vdd} pg
    M2  nfet 0.6  0.15 1 {vss pa}              pdrv
    M4  nfet 0.55 0.15 1 {na vss}              ndrv
    M7  nfet 3    0.15 1 {px pg}               pa
    M8  nfet 3    0.15 1 {px vss}              en
    M11 nfet 1.8  0.15 1 {nx ng}               na
    M12 nfet 1.8  0.15 1 {vss nx}              en
    M14 nfet 5.3  0.15 2 {vss bot vss}         ng
    M29 nfet 0.84 0.15 1 {vss cp}              en
    M30 nfet 0.84 0.15 1 {vss cn}              en
}

# Columns of a side from its outer edge inwards, PMOS above NMOS, so that each gate sits
# next to the stage that drives it
set columns {
    {M1 M2}
    {M5 M7}
    {M6 M8}
    {M13 M14}
    {M10 M12}
    {M9 M11}
    {M3 M4}
    {- M29}
    {- M30}
}

# Net that crosses the rows in the gap before each column, - for none
set lanes {pdrv pa - pg bot ng na ndrv -}

# Tracks of each channel, lowest first; nets on one track must not overlap
set channels {
    low      {{pa pg bot ng na}}
    gates_p  {{pdrv pa pg na ndrv} {en}}
    strips_n {{pa bot nx na} {pg ng} {px cp} {cn}}
    gates_n  {{en} {pa ng na}}
}

# Unit capacitor, one a side
set mim_size 5.95

# Compensation capacitor, one on each drive rail
set compensation_size 1.15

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

# Drive rails from the bottom up; the en bus lies above them
set drive_rails {m_ndrv m_pdrv p_ndrv p_pdrv}
set pitch 0.6

# Spread the drive rails, because coupling between neighbours at minimum pitch
# loads them with several hundred fF over the array
set drive_pitch 2.0

# Space the two sides' rail pairs further apart: m_pdrv and p_ndrv switch in antiphase,
# and at the drive pitch their coupling slowed the NMOS rails enough to erase the dead
# time of the rising output edge
set side_gap 3.0
set track_width 0.3
set rail_width 0.6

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

# Generate one device cell with the kit generator. Its geometry, relative to the cell
# origin, follows the generator: gate contacts on top, strips 0.22 um off centre for one
# finger and at 0.48 um pitch for more.
proc device_cell {kind w l nf} {
    global device_cells
    set cell [format "foudra_main_array_%s_w%s_l%s_nf%d" $kind [string map {. p} $w] [string map {. p} $l] $nf]
    if {[info exists device_cells($cell)]} { return $cell }
    if {$l != 0.15} { error "device_cell $kind: the strip and contact offsets below hold for L = 0.15 um only" }
    load $cell
    snap internal
    box values 0 0 0 0
    set device sky130_fd_pr__${kind}_01v8
    set finger [expr {double($w) / $nf}]

    # Put every gate contact on top, so that drains and sources leave downwards;
    # min_allc 0 stops the generator alternating them, and the bars below join them
    set params [dict merge [sky130::${device}_defaults] \
        [list w $finger l $l nf $nf topc 1 botc 0 min_allc 0 guard 0]]
    sky130::${device}_draw $params
    set strips [strip_xs $nf]
    set half_width [expr {[lindex $strips end] + 0.145}]
    if {$kind eq "pfet"} {
        set gate_y [expr {$finger / 2 + 0.14}]
        set strip_bottom [expr {-$finger / 2 - 0.12}]
        set diff_bottom [expr {-$finger / 2 - 0.18}]
    } else {
        set gate_y [expr {$finger / 2 + 0.12}]
        set strip_bottom [expr {-$finger / 2 - 0.095}]
        set diff_bottom [expr {-$finger / 2 - 0.155}]
    }
    if {$nf > 1} {
        set first [expr {(0.5 - $nf / 2.0) * 0.48}]
        set last [expr {-$first}]
        rect poly [expr {$first - 0.165}] [expr {$gate_y - 0.165}] [expr {$last + 0.165}] [expr {$gate_y + 0.165}]
        rect locali [expr {$first - 0.165}] [expr {$gate_y - 0.085}] [expr {$last + 0.165}] [expr {$gate_y + 0.085}]
        rect metal1 [expr {$first - 0.145}] [expr {$gate_y - 0.115}] [expr {$last + 0.145}] [expr {$gate_y + 0.115}]
    }
    set device_cells($cell) [list $half_width $gate_y $strip_bottom $diff_bottom]
    return $cell
}

# Draw a tap strip with ties down to its rail at the given places
proc tap_strip {kind x1 x2 y rail_y ties} {
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    foreach x $ties {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.115}] $rail_y [expr {$x + 0.115}] [expr {$y + 0.145}]
        via1 $x $rail_y
    }
}

# Strip centres of a device, left to right
proc strip_xs {nf} {
    set xs {}
    if {$nf == 1} { return {-0.22 0.22} }
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {($k - $nf / 2.0) * 0.48}] }
    return $xs
}

# Place side m as a copy of side p, to its right
proc side_x {side x} {
    global side_width
    return [expr {$side eq "p" ? $x : $side_width + $x}]
}

# Unit cell
proc draw_unit {} {
    global unit_devices columns lanes channels mim_size compensation_size drive_rails pitch drive_pitch side_gap track_width rail_width
    global device_cells unit_width unit_height en_bus_y rail_y mim_place en_spine_x side_width

    # Generate the device cells
    foreach {name kind w l nf strips gate} $unit_devices {
        set device($name) [list [device_cell $kind $w $l $nf] $kind $nf $strips $gate]
    }
    foreach name {mim compensation_mim} size [list $mim_size $compensation_size] {
        load foudra_main_array_$name
        snap internal
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $size l $size]]
    }
    load foudra_main_array_unit
    snap internal

    # Place the columns of side p from its outer edge, a gap before each
    set gap 0.6
    set x 0.2
    set lane_x {}
    set column_x {}
    foreach column $columns {
        lappend lane_x [expr {$x + $gap / 2}]
        set half 0
        foreach name $column {
            if {$name eq "-"} { continue }
            set half [expr {max($half, [lindex $device_cells([lindex $device($name) 0]) 0])}]
        }
        lappend column_x [expr {$x + $gap + $half}]
        set x [expr {$x + $gap + 2 * $half}]
    }
    set side_width [expr {$x + 0.2}]
    set unit_width [expr {2 * $side_width + 0.5}]
    set en_spine_x [expr {2 * $side_width + 0.25}]

    # Stack the rows from the bottom: PMOS strip channel, vdd, n-tap, PMOS row, PMOS gate
    # channel, NMOS strip channel, vss, p-tap, NMOS row, NMOS gate channel, drive rails, en bus
    foreach kind {pfet nfet} {
        set span($kind) 0
        foreach {name k w l nf strips gate} $unit_devices {
            if {$k ne $kind} { continue }
            lassign $device_cells([lindex $device($name) 0]) half gate_y strip_bottom diff_bottom
            set span($kind) [expr {max($span($kind), $gate_y - $diff_bottom)}]
        }
    }
    set y 0.6
    foreach {channel tracks} $channels {
        if {$channel eq "gates_p"} { set y [expr {$gate_line(pfet) + 1.0}] }
        if {$channel eq "strips_n"} { set y [expr {$y + 0.2}] }
        if {$channel eq "gates_n"} { set y [expr {$gate_line(nfet) + 1.0}] }
        foreach track $tracks {
            foreach net $track { set track_y($channel,$net) $y }
            set y [expr {$y + $pitch}]
        }
        if {$channel eq "low"} {
            set rail_y(vdd) [expr {$y + 0.3}]
            set tap_y(pfet) [expr {$rail_y(vdd) + 0.9}]
            set gate_line(pfet) [expr {$tap_y(pfet) + 0.6 + $span(pfet)}]
        }
        if {$channel eq "strips_n"} {
            set rail_y(vss) [expr {$y + 0.3}]
            set tap_y(nfet) [expr {$rail_y(vss) + 0.8}]
            set gate_line(nfet) [expr {$tap_y(nfet) + 0.6 + $span(nfet)}]
        }
    }
    set y [expr {$y + 0.8}]
    foreach net $drive_rails {
        if {$net eq "p_ndrv"} { set y [expr {$y + $side_gap - $drive_pitch}] }
        set rail_y($net) $y
        set y [expr {$y + $drive_pitch}]
    }
    for {set bit 0} {$bit < 9} {incr bit} {
        set en_bus_y($bit) [expr {$y + $pitch * $bit}]
    }
    set unit_height [expr {$en_bus_y(8) + $pitch}]

    foreach side {p m} {
        # Place the devices and run a stub from each strip and gate to its track or rail
        foreach column $columns cx $column_x {
            foreach name $column {
                if {$name eq "-"} { continue }
                lassign $device($name) cell kind nf strips gate
                lassign $device_cells($cell) half gate_y strip_bottom diff_bottom
                set centre [side_x $side $cx]
                set centre_y [expr {$gate_line($kind) - $gate_y}]
                place $cell $centre $centre_y
                set bottom [expr {$centre_y + $strip_bottom + 0.1}]
                set strip_channel [expr {$kind eq "pfet" ? "low" : "strips_n"}]
                foreach dx [strip_xs $nf] net $strips {
                    set sx [expr {$centre + $dx}]
                    if {$net eq "vdd" || $net eq "vss"} {
                        set ty $rail_y($net)
                    } else {
                        set ty $track_y($strip_channel,$net)
                        lappend reach($strip_channel,$net) $sx
                    }
                    rect metal1 [expr {$sx - 0.115}] $ty [expr {$sx + 0.115}] $bottom
                    via1 $sx $ty
                }
                set gate_channel [expr {$kind eq "pfet" ? "gates_p" : "gates_n"}]
                if {($gate eq "pdrv" || $gate eq "ndrv") && $kind eq "nfet"} {
                    set ty $rail_y(${side}_$gate)
                } else {
                    set ty $track_y($gate_channel,$gate)
                    lappend reach($gate_channel,$gate) $centre
                }
                rect metal1 [expr {$centre - 0.115}] [expr {$gate_line($kind) - 0.1}] [expr {$centre + 0.115}] $ty
                via1 $centre $ty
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
            if {$net eq "pdrv" || $net eq "ndrv"} { lappend ys $rail_y(${side}_$net) }
            foreach ty $ys { via1 $x $ty }
            rect metal1 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
        }

        # Draw an n-tap under the PMOS row and a p-tap under the NMOS row, tied in the
        # gaps that carry no lane
        set pmos_left [expr {[lindex $column_x 0] - 0.4}]
        set pmos_right [expr {[lindex $column_x 6] + 1.9}]
        set nmos_right [expr {[lindex $column_x end] + 0.3}]
        set free_gap [lindex $lane_x 2]
        set taps(pfet) [list $pmos_left $pmos_right [list $free_gap [expr {$pmos_right - 0.3}]]]
        set taps(nfet) [list $pmos_left $nmos_right [list $free_gap [lindex $lane_x end]]]
        foreach kind {pfet nfet} {
            lassign $taps($kind) x1 x2 ties
            set xs [list [side_x $side $x1] [side_x $side $x2]]
            set tie_xs {}
            foreach t $ties { lappend tie_xs [side_x $side $t] }
            set rail [expr {$kind eq "pfet" ? "vdd" : "vss"}]
            tap_strip [expr {$kind eq "pfet" ? "n" : "p"}] [tcl::mathfunc::min {*}$xs] \
                [tcl::mathfunc::max {*}$xs] $tap_y($kind) $rail_y($rail) $tie_xs
        }

        # Place the unit capacitor over the PMOS row, its bottom plate dropping on a via
        # to the bot track of the PMOS strips, clear of the capacitor as capm.8 requires
        set mx [side_x $side 4.0]
        set my [expr {$track_y(low,bot) - 0.19 + 3.175}]
        place foudra_main_array_mim $mx $my
        set mim_x($side) $mx
        via2 [expr {$mx + 2.9}] $track_y(low,bot)
        lappend reach(low,bot) [expr {$mx + 2.9}]

        # Place the two compensation capacitors over the NMOS strip channel, clear of the
        # top-plate strap, each dropping on a via to its switch's track. The generator
        # centres the capacitor 0.73 um left of the cell origin, its bottom plate reaching
        # 1.5 um either side, and the plates must be 1.2 um apart (capm.2b). The top plate
        # rises on met4 to its rail.
        set cy [expr {($track_y(strips_n,cp) + $track_y(strips_n,cn)) / 2}]
        foreach drive {ndrv pdrv} net {cn cp} offset {3.0 7.21} {
            set c [expr {$mx + $offset}]
            set ry $rail_y(${side}_$drive)
            place foudra_main_array_compensation_mim $c $cy
            via2 [expr {$c + 0.45}] $track_y(strips_n,$net)
            lappend reach(strips_n,$net) [expr {$c + 0.45}]
            set tx [expr {$c - 0.73}]
            rect metal4 [expr {$tx - 0.2}] $cy [expr {$tx + 0.2}] [expr {$ry + 0.2}]
            via3 $tx $ry
            via2 $tx $ry
            rect metal3 [expr {$tx - 0.25}] [expr {$ry - 0.25}] [expr {$tx + 0.25}] [expr {$ry + 0.25}]
        }

        # Join the en tracks to the spine
        lappend reach(gates_p,en) $en_spine_x
        lappend reach(gates_n,en) $en_spine_x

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
                    rect metal2 $x1 [expr {$ty - $track_width / 2}] $x2 [expr {$ty + $track_width / 2}]
                }
            }
        }
        array unset reach
    }

    # Draw one nwell over both PMOS rows, out to the cell edges so that abutted units merge
    rect nwell -0.05 [expr {$tap_y(pfet) - 0.4}] [expr {$unit_width + 0.05}] [expr {$gate_line(pfet) + 0.4}]

    # Run the global rails across the whole cell, so that abutted units join
    foreach net {vdd vss} {
        rect metal2 0 [expr {$rail_y($net) - $rail_width / 2}] $unit_width [expr {$rail_y($net) + $rail_width / 2}]
    }
    foreach net $drive_rails {
        rect metal2 0 [expr {$rail_y($net) - $track_width / 2}] $unit_width [expr {$rail_y($net) + $track_width / 2}]
    }

    # Run the en spine from the PMOS gate channel up through the bus, where the array picks its bit with one via
    rect metal1 [expr {$en_spine_x - 0.115}] $track_y(gates_p,en) [expr {$en_spine_x + 0.115}] [expr {$en_bus_y(8) + 0.18}]
    via1 $en_spine_x $track_y(gates_p,en)
    via1 $en_spine_x $track_y(gates_n,en)
    set mim_place [list $mim_x(p) $mim_x(m) $my]
}

# Rails-only cell for an empty slot
proc draw_empty {} {
    global unit_width rail_y track_width rail_width drive_rails
    load foudra_main_array_empty
    snap internal
    foreach net {vdd vss} {
        rect metal2 0 [expr {$rail_y($net) - $rail_width / 2}] $unit_width [expr {$rail_y($net) + $rail_width / 2}]
    }
    foreach net $drive_rails {
        rect metal2 0 [expr {$rail_y($net) - $track_width / 2}] $unit_width [expr {$rail_y($net) + $track_width / 2}]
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
# Keep a static bar between any two drive bars, so that the phases do not couple
set bars {p_pdrv vss p_ndrv vdd m_pdrv en8 m_ndrv en7 en6 en5 en4 en3 en2 en1 en0}
set bar_pitch 1.2
# Keep the bars 1.2 um clear of the unit capacitors' bottom plates in the first column (capm.2b_a)
set bar_x0 [expr {-$bar_pitch * [llength $bars] - 1.0}]
lassign $mim_place mim_xp mim_xm mim_y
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
    foreach net {vss vdd p_pdrv p_ndrv m_pdrv m_ndrv} {
        set width [expr {$net eq "vdd" || $net eq "vss" ? $rail_width : $track_width}]
        set ty [expr {$y0 + $rail_y($net)}]
        rect metal2 [expr {$bar_x0 - 0.3}] [expr {$ty - $width / 2}] 0 [expr {$ty + $width / 2}]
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

puts "array [format %.2f [expr {$array_width - $bar_x0 + 0.3}]] x [format %.2f [expr {$array_top + 6.0}]] um"
puts "writing foudra_main_array.gds"
gds write foudra_main_array.gds
quit -noprompt
