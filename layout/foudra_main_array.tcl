# Foudra main array layout

# Unit devices, one side: strips are the source and drain nets from left to right
# name kind W L nf place strips gate
set unit_devices {
    M1  pfet 1.2  0.15 1 pmos {vdd pa}              pdrv
    M3  pfet 1.1  0.15 1 pmos {vdd na}              ndrv
    M5  pfet 5    0.15 1 pmos {vdd pg}              pa
    M6  pfet 5    0.15 1 pmos {pg vdd}              en
    M9  pfet 2.2  0.15 1 pmos {vdd ng}              na
    M10 pfet 2.2  0.15 1 pmos {ng vdd}              en
    M13 pfet 16   0.15 4 pmos {vdd bot vdd bot vdd} pg
    M29 nfet 0.84 0.15 1 nmos {vss cp}              en
    M30 nfet 0.84 0.15 1 nmos {vss cn}              en
    M2  nfet 0.6  0.15 1 nmos {vss pa}              pdrv
    M4  nfet 0.55 0.15 1 nmos {vss na}              ndrv
    M7  nfet 3    0.15 1 nmos {px pg}               pa
    M8  nfet 3    0.15 1 nmos {vss px}              en
    M11 nfet 1.8  0.15 1 nmos {nx ng}               na
    M12 nfet 1.8  0.15 1 nmos {vss nx}              en
    M14 nfet 5.3  0.15 2 nmos {vss bot vss}         ng
}

# Unit capacitor, one a side
set mim_size 5.95

# Compensation capacitor, one on each drive rail, and the pitch of the two on a side,
# which leaves room for a 1.5 um capacitor
set compensation_size 1.15
set compensation_pitch 5.4

# Nets that cross the device row, each with the group boundary it uses
set crossings {pa 1 na 2 pg 3 ng 4}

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

# Tracks of each channel, top first; the drive rails and the en bus lie above the top channel
set drive_rails {p_pdrv p_ndrv m_pdrv m_ndrv}
set top_tracks {en pa na pg ng}
set bottom_tracks {cp cn pa na pg ng px nx bot}

set pitch 0.6

# Spread the drive rails, because coupling between neighbours at minimum pitch
# over the 2 mm of each rail would load them with several hundred fF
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

# Draw a tap strip with a tie to its rail at each end
proc tap_strip {kind x1 x2 y rail_y} {
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    foreach x [list [expr {$x1 + 0.085}] [expr {$x2 - 0.085}]] {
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

# Unit cell
proc draw_unit {} {
    global unit_devices mim_size compensation_size compensation_pitch crossings drive_rails top_tracks bottom_tracks pitch drive_pitch side_gap track_width rail_width
    global device_cells unit_width unit_height en_bus_y rail_y mim_place en_spine_x

    # Generate device cells and sort them into groups
    set groups(pmos) {}
    set groups(nmos) {}
    set span 0
    foreach {name kind w l nf place strips gate} $unit_devices {
        set cell [device_cell $kind $w $l $nf]
        lappend groups($place) [list $name $cell $nf $strips $gate]
        lassign $device_cells($cell) half_width gate_y strip_bottom diff_bottom
        set span [expr {max($span, $gate_y - $diff_bottom)}]
    }
    set mim_cell foudra_main_array_mim
    load $mim_cell
    snap internal
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $mim_size l $mim_size]]
    set compensation_cell foudra_main_array_compensation_mim
    load $compensation_cell
    snap internal
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $compensation_size l $compensation_size]]
    load foudra_main_array_unit
    snap internal

    # Stack the rows from the bottom: capacitors, bottom channel, taps, devices, top channel, drive rails, en bus
    set mim_centre 3.7
    set rail_y(vss) 7.7
    set rail_y(vdd) 8.6
    set y [expr {9.3 + $pitch * ([llength $bottom_tracks] - 1)}]
    foreach net $bottom_tracks {
        set bottom_y($net) $y
        set y [expr {$y - $pitch}]
    }
    set tap_y [expr {$bottom_y([lindex $bottom_tracks 0]) + 0.8}]
    set gate_line [expr {$tap_y + 0.6 + $span}]
    set y [expr {$gate_line + 1.2 + $pitch * ([llength $top_tracks] - 1)}]
    foreach net $top_tracks {
        set top_y($net) $y
        set y [expr {$y - $pitch}]
    }
    set y [expr {$top_y(en) - $pitch}]
    foreach net [lreverse $drive_rails] {
        set y [expr {$y + $drive_pitch}]
        if {$net eq "p_ndrv"} { set y [expr {$y + $side_gap}] }
        set rail_y($net) $y
        set top_y($net) $y
    }
    for {set bit 0} {$bit < 9} {incr bit} {
        set en_bus_y($bit) [expr {$y + $drive_pitch + $pitch * $bit}]
    }
    set unit_height [expr {$en_bus_y(8) + $pitch}]

    # Place the groups: side p left, side m mirrored to the right. Widths are between
    # diffusion edges; the group gap leaves room for both tap ties and the well edge.
    set margin 2.0
    set device_gap 0.5
    set group_gap 2.8
    set middle_gap 2.6
    set x $margin
    set centres {}
    foreach side {p m} {
        if {$side eq "p"} {
            set order [concat $groups(pmos) {gap} $groups(nmos)]
        } else {
            set order [concat [lreverse $groups(nmos)] {gap} [lreverse $groups(pmos)]]
        }
        set side_bounds($side) {}
        set group_ends($side) [list $x]
        set first 1
        foreach entry $order {
            if {$entry eq "gap"} {
                lappend group_ends($side) $x
                set x [expr {$x + $group_gap}]
                lappend side_bounds($side) [expr {$x - $group_gap / 2}]
                lappend group_ends($side) $x
                set first 1
                continue
            }
            lassign $entry name cell nf strips gate
            lassign $device_cells($cell) half_width gate_y strip_bottom diff_bottom
            if {!$first} {
                lappend side_bounds($side) [expr {$x + $device_gap / 2}]
                set x [expr {$x + $device_gap}]
            }
            set first 0
            set centre [expr {$x + $half_width}]
            set x [expr {$centre + $half_width}]
            set centre_y [expr {$gate_line - $gate_y}]
            place $cell $centre $centre_y
            if {$side eq "m"} { set strips [lreverse $strips] }
            lappend centres [list $side $name $centre [expr {$centre_y + $strip_bottom}] $nf $strips $gate]
        }
        lappend group_ends($side) $x
        if {$side eq "p"} {
            set en_spine_x [expr {$x + $middle_gap / 2}]
            set x [expr {$x + $middle_gap}]
        }
    }
    set unit_width [expr {$x + $margin}]

    # Draw an nwell and an n-tap strip under each PMOS group, and a p-tap strip under each NMOS group
    foreach side {p m} {
        if {$side eq "p"} {
            lassign $group_ends(p) pmos_left pmos_right nmos_left nmos_right
        } else {
            lassign $group_ends(m) nmos_left nmos_right pmos_left pmos_right
        }
        rect nwell [expr {$pmos_left - 1.3}] [expr {$tap_y - 0.4}] [expr {$pmos_right + 1.3}] [expr {$gate_line + 0.4}]
        tap_strip n [expr {$pmos_left - 0.885}] [expr {$pmos_right + 0.885}] $tap_y $rail_y(vdd)
        tap_strip p [expr {$nmos_left - 0.885}] [expr {$nmos_right + 0.885}] $tap_y $rail_y(vss)
    }

    # Run a stub from every drain, source and gate to its track
    foreach entry $centres {
        lassign $entry side name centre strip_bottom nf strips gate
        foreach dx [strip_xs $nf] net $strips {
            set sx [expr {$centre + $dx}]
            if {$net eq "vdd" || $net eq "vss"} {
                set ty $rail_y($net)
                set key $net
            } else {
                set ty $bottom_y($net)
                set key ${side}_bottom_$net
            }
            rect metal1 [expr {$sx - 0.115}] $ty [expr {$sx + 0.115}] [expr {$strip_bottom + 0.1}]
            via1 $sx $ty
            lappend reach($key) $sx
        }
        if {$gate eq "pdrv" || $gate eq "ndrv"} {
            set ty $top_y(${side}_$gate)
            set key ${side}_$gate
        } elseif {$gate eq "en"} {
            set ty $top_y(en)
            set key en
        } else {
            set ty $top_y($gate)
            set key ${side}_top_$gate
        }
        rect metal1 [expr {$centre - 0.115}] [expr {$gate_line - 0.1}] [expr {$centre + 0.115}] $ty
        via1 $centre $ty
        lappend reach($key) $centre
    }

    # Cross the device row at group boundaries
    foreach side {p m} {
        foreach {net index} $crossings {
            if {$side eq "p"} {
                set cx [lindex $side_bounds(p) end-[expr {$index - 1}]]
            } else {
                set cx [lindex $side_bounds(m) [expr {$index - 1}]]
            }
            rect metal1 [expr {$cx - 0.115}] $bottom_y($net) [expr {$cx + 0.115}] $top_y($net)
            via1 $cx $bottom_y($net)
            via1 $cx $top_y($net)
            lappend reach(${side}_bottom_$net) $cx
            lappend reach(${side}_top_$net) $cx
        }
    }

    # Place a capacitor under each side, its bottom plate strapped up to the bot track on met3
    foreach side {p m} {
        set xs $reach(${side}_bottom_bot)
        set mx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        place $mim_cell $mx $mim_centre
        set mim_x($side) $mx
        via2 $mx $bottom_y(bot)
        rect metal3 [expr {$mx - 0.3}] [expr {$mim_centre + 3.0}] [expr {$mx + 0.3}] [expr {$bottom_y(bot) + 0.19}]
    }

    # Place a compensation capacitor on each drive rail over the PMOS groups, the upper
    # rail's on the left. The offsets keep both pairs off the drive gate stubs at the outer
    # ends and off the top-plate straps, with room for 1.5 um capacitors. The generator
    # centres the capacitor 0.73 um left of the cell origin, puts the top-plate met4 over
    # the centre and a bottom-plate pad 1.66 um wide on the right, where the leg drops.
    # The top plate reaches its rail on the left through via3 and via2, at least 1.34 um
    # from the capacitor (capm.11).
    set slot(p) [expr {[lindex $group_ends(p) 0] + 1.4}]
    set slot(m) [expr {[lindex $group_ends(m) end] - 10.0}]
    foreach side {p m} {
        foreach drive {pdrv ndrv} net {cp cn} {
            set left $slot($side)
            set ry $rail_y(${side}_$drive)
            place $compensation_cell [expr {$left + $compensation_size / 2 + 0.73}] $ry
            set leg [expr {$left + $compensation_size + 0.83}]
            rect metal3 [expr {$leg - 0.2}] [expr {$bottom_y($net) - 0.19}] [expr {$leg + 0.2}] $ry
            via2 $leg $bottom_y($net)
            lappend reach(${side}_bottom_$net) $leg
            set tie [expr {$left - 2.1}]
            via2 $tie $ry
            via3 [expr {$tie + 0.5}] $ry
            rect metal3 [expr {$tie - 0.19}] [expr {$ry - 0.19}] [expr {$tie + 0.69}] [expr {$ry + 0.19}]
            rect metal4 [expr {$tie + 0.3}] [expr {$ry - 0.2}] [expr {$left + $compensation_size / 2}] [expr {$ry + 0.2}]
            set slot($side) [expr {$left + $compensation_pitch}]
        }
    }

    # Draw each local track between its outermost stubs
    foreach key [array names reach] {
        if {[lsearch {vdd vss} $key] >= 0} { continue }
        set xs $reach($key)
        if {$key eq "en"} {
            lappend xs $en_spine_x
            set ty $top_y(en)
        } elseif {[regexp {^([pm])_(pdrv|ndrv)$} $key]} {
            continue
        } elseif {[regexp {^([pm])_bottom_(.*)$} $key -> side net]} {
            set ty $bottom_y($net)
        } else {
            regexp {^([pm])_top_(.*)$} $key -> side net
            set ty $top_y($net)
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        rect metal2 $x1 [expr {$ty - $track_width / 2}] $x2 [expr {$ty + $track_width / 2}]
    }

    # Run the global rails across the whole cell, so that abutted units join
    foreach net {vdd vss} {
        rect metal2 0 [expr {$rail_y($net) - $rail_width / 2}] $unit_width [expr {$rail_y($net) + $rail_width / 2}]
    }
    foreach net {p_pdrv p_ndrv m_pdrv m_ndrv} {
        rect metal2 0 [expr {$rail_y($net) - $track_width / 2}] $unit_width [expr {$rail_y($net) + $track_width / 2}]
    }

    # Run the en spine from the local track up through the bus, where the array picks its bit with one via
    rect metal1 [expr {$en_spine_x - 0.115}] $top_y(en) [expr {$en_spine_x + 0.115}] [expr {$en_bus_y(8) + 0.18}]
    via1 $en_spine_x $top_y(en)
    set mim_place [list $mim_x(p) $mim_x(m) $mim_centre]
}

# Rails-only cell for an empty slot
proc draw_empty {} {
    global unit_width rail_y track_width rail_width
    load foudra_main_array_empty
    snap internal
    foreach net {vdd vss} {
        rect metal2 0 [expr {$rail_y($net) - $rail_width / 2}] $unit_width [expr {$rail_y($net) + $rail_width / 2}]
    }
    foreach net {p_pdrv p_ndrv m_pdrv m_ndrv} {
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
set bar_x0 [expr {-$bar_pitch * [llength $bars]}]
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
