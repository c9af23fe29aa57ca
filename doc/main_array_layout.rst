Main array layout
=================

The drawn array (``foudra_main_array``) is the only drawn block of Foudra. The main and the
peaking array are the same 31 units, so the whole, trim and array testbenches take this
cell, from its extraction, for both. It holds the 31 SCPA units of the rebuilt switch drive
in a 4 by 8 grid, each with one unit capacitor and one drive rail a side, and its netlist
is ``spice/foudra_main_array.spice``, the same 31 units and enables as ``foudra_array``
without the estimated wire loads. The layout is drawn by one Magic Tcl script with the
PDK's own device generators, and you rebuild it with::

    make layout

which writes ``build/layout/foudra_main_array.gds`` (the GDS is never committed). The
picture below is generated from that GDS, and you remake it with::

    $PYTHON_EXE scripts/layout_png.py build/layout/foudra_main_array.gds doc/main_array_layout.png

The picture shows the wells, diffusion, poly, local interconnect and met1 to met5 with the
capacitors.

.. image:: main_array_layout.png
   :width: 60%

Unit cell
---------

The unit cell is 24.82 um wide and 25.72 um high, and it contains 34 devices: 32
transistors and 2 MIM capacitors. Side m is a copy of side p placed to its right, and each
side is 12.16 um wide. Each side is drawn in eight columns from its left edge, each with its
PMOS device below its NMOS device (instance names of side p):

======  =========  ===================================================================
Column  Devices    Stage
======  =========  ===================================================================
1       M5, M6     kp inverter on d
2       M9, M7     feedback devices, M9 pulling kn up on gp and M7 pulling kp down on gn
3       M11, M12   PMOS gate driver, kp to gp
4       M15, M16   switches
5       M13, M14   NMOS gate driver, kn to gn
6       M8, M10    kn inverter on d
7       M2, M3     enable NAND2, the half on en
8       M1, M4     enable NAND2, the half on drv
======  =========  ===================================================================

Each gate driver sits next to the switch it drives and each inverter next to its gate
driver. The two feedback devices share one column left of the PMOS gate driver, where gp
and gn both pass on their way to the switches. That saves a column, 1.33 um a side, and
costs a fifth track in the gate channel, 0.6 um of height, because kp then lies within
the spans of gp and gn and needs a track of its own. kn runs back from M9 to the kn
inverter on the outer track of the PMOS strip channel, past the PMOS switch.

The PMOS row and the NMOS row face each other across one gate channel, PMOS gate contacts
on top and NMOS gate contacts at the bottom, so that a column whose two gates share a net
joins them with one short met1 stub. Drains and sources leave outwards, the PMOS strips
down and the NMOS strips up. From the bottom up the cell contains:

=============================== ============================================================
Row                             Contents
=============================== ============================================================
n-tap                           below the PMOS switch, tied up to the vdd rail
vdd rail                        0.6 um, crossing the PMOS switch on vias to its sources
PMOS strip channel              two tracks: kp, gp, gn, d; kn
PMOS row                        eight PMOS devices of each side in one nwell across the cell
Gate channel                    five tracks: d, drv; gp; gn, kn; kp; en
NMOS row                        eight NMOS devices of each side
NMOS strip channel              two tracks: kp, gp, gn, kn, d; x
vss rail                        0.6 um, crossing the NMOS switch on vias to its source
p-tap                           above the NMOS switch, tied down to the vss rail
Enable bus                      en[0] to en[8] at 0.6 um pitch
=============================== ============================================================

The smaller devices of a row sit with their gate contacts on one line, and their strips run
on met1 stubs out to their tracks, so that each track spans only the columns of its net.
The switches are taller than the rest of their row. Each runs out through its strip channel
and its rail, which meet its strips on vias, so that its strips need no stubs. The vdd rail
lies below the unit capacitor, near the far end of the PMOS switch, rather than next to the
strip channel (see below). The PMOS
switch is 16 um as 2 fingers of 8 um and the NMOS switch 5.3 um as one finger. Both take
gate contacts at both ends: the contact on the gate line joins the gate channel, and the one
at the far end joins the gate's lane, which runs in the gap next to the switch. In an
extraction by hand of the unit of 18 transistors a side with the far contacts left
unjoined, gp read 1.0 fF and gn 0.5 fF less on each side of unit 30. The extraction
carries no wire or poly resistance, so in simulation the far contacts only add that
wiring. They halve the gate's poly path on the silicon.

Nets that reach more than one channel (d, kp, gp, gn, kn) cross the rows on met1 in the
0.6 um gaps between the columns, one net a gap, with a via at each track of the net. The
bottom plate has no lane and no track. A
met1 spine at the right edge of the cell joins both sides' en tracks to the enable bus, and
the array picks the unit's bit with one via on that spine. The en track of side p runs
across side m to the spine, which is why en has a track of its own.

The unit capacitor of each side lies over the left part of its PMOS row, its bottom plate
0.3 um inside the side's edge. The plate's top edge stays 0.6 um below the first track of
the gate channel, and the vdd rail 0.6 um below its bottom edge, so that the plate lies over
neither. The bottom plate is joined to the switches directly on met3. Each switch's bot
strip rises on a via1 and a via2 to a short met3 bar that ends 0.1 um inside the rim of the
plate: the PMOS switch's from between the vdd rail and the plate, and the NMOS switch's from
the gate channel end of its strip, across the gate channel. Both vias keep 0.1 um from the
capacitor (capm.8), and the bars merge with the plate's rim, because met3 that does not
must keep 1.34 um from the capacitor (capm.11). The drive input of each side (drv, the two gates of the enable NAND2
that the rail drives) rises on a via stack from its track in the gate channel to met5,
where the array runs the rail.

The devices are listed in one table at the top of the script, with name, kind, W, L, nf,
source and drain nets from left to right, and gate net, and the columns, the net of each
gap between columns, and the tracks of each channel in three more tables. When the unit
schematic changes you edit those tables. The row heights, the track positions and the tap
places follow from the sizes that the generator draws, and the script stops with an error
where nets that share a track overlap, where a switch no longer reaches its rail, where a
column's two gate tracks lie in the wrong order, where a bot via comes within 0.1 um of the
capacitor or meets the en track, where a track of another net runs across a bot via, or where a drive rail comes within 1 um of a capacitor's
met4. The offsets of the device strips in the script hold for L = 0.15 um
only, and the script stops with an error for any other length. The two switches set both
row heights, so the smaller devices have room to grow. The table holds the unit schematic's
widths, the largest of the smaller devices being the 4.6 um PMOS gate driver and the 3.6 um
feedback PMOS.

Array and common centroid
-------------------------

The units abut in 8 rows of 4, so that the rails of a row run through every unit. Each
thermometer segment takes four slots placed symmetrically about both axes through the array
centre, en[1] takes two slots that are point-symmetric about the centre, and en[0] takes a
slot next to the centre. The grid below is seen from above, top row first:

=========  ========  ========  ========  ========
Row        Column 1  Column 2  Column 3  Column 4
=========  ========  ========  ========  ========
1 (top)    en[8]     en[7]     en[7]     en[8]
2          en[6]     en[5]     en[5]     en[6]
3          en[3]     en[2]     en[2]     en[3]
4          en[4]     en[1]     empty     en[4]
5          en[4]     en[0]     en[1]     en[4]
6          en[3]     en[2]     en[2]     en[3]
7          en[6]     en[5]     en[5]     en[6]
8          en[8]     en[7]     en[7]     en[8]
=========  ========  ========  ========  ========

No dummy units are drawn. The one empty slot holds only the supply rails of its row, so
the schematic has no dummies either. The units on the edge of the grid see no neighbour on
their outer side, which a ring of dummy units would correct at the cost of more area and
more rail load.

The met3 bars at the left edge gather each row's supply rails and enable tracks, 1.2 um
clear of the unit capacitors' bottom plates in the first column (capm.2b_a). The top plates
are joined by 4 um met4 straps over each column of capacitors, top_p by a met4 bar above the
array and top_m by one below it. The whole array is 113.78 um by 216.96 um.

Drive rails
-----------

Met4 carries the top plates, so the drive rails run on met5. Each column of units has one
p_drv rail over the right part of its units' side p and one m_drv rail over the right part
of side m, 1.6 um wide, at the pitch of a side (12.16 um), and at least 1 um from any met4
of the capacitors (1.44 um on the left, 1.73 um on the right). The four p_drv rails meet a
met5 bar above the top_p bar, and the four m_drv rails a met5 bar below the top_m bar. Each
p_drv rail is 201.9 um long and each m_drv rail 196.7 um, and each bar 76.1 um, so p_drv
holds 884 um of met5 and m_drv 863 um.

The extraction is of capacitance only, so the rail resistance is estimated by hand from the
drawn geometry and met5's sheet resistance of about 0.029 ohm per square. From the port at
the left end of its bar to the farthest unit, p_drv runs 74.5 um along the bar and 200.3 um
down the last column, 172 squares or 5.0 ohm, and m_drv 4.9 ohm. Its load is the 140 fF of
extracted wiring below and the drive inputs of 31 units, 1.0 um of PMOS and 1.0 um of
NMOS gate each, about 86 fF at 1.24 and 1.55 fF/um. Putting that whole 226 fF at the far
end gives 1.1 ps, an upper bound on the rail's own RC. The via stack down to each unit adds
Magic's contact resistances (about 12 ohm of via1 to via4 and a poly contact of 152 ohm at
each gate) in series with at most 1.6 fF a gate, about 0.3 ps.

Ports
-----

Every port is labelled on metal in the top cell.

================================  ======  ===================================================
Port                              Layer   Place
================================  ======  ===================================================
p_drv                             met5    bar above the array, label at its left end
m_drv                             met5    bar below the array, label at its left end
en[8] to en[0]                    met3    vertical bars at the left edge, label at the top end
vdd, vss                          met3    vertical bars at the left edge, label at the top end
top_p                             met4    bar along the top edge
top_m                             met4    bar along the bottom edge
================================  ======  ===================================================

Sign-off results
----------------

The figures below come from one ``signoff run signoff/foudra_main_array.toml`` on
2026-12-22, with the unit netlist written from the unit schematic of 16 transistors a side.
The run ended in SIGNOFF PASS and took 21 s. DRC found no violation in the PDK's KLayout
deck (one thread) or in Magic's full rules. Density rules, which run only on cells marked
for them, and antenna rules were not run. LVS matched the circuits uniquely with 449 nets
and 15 ports. The sign-off report counts 1054 devices, 31 units of 34, and netgen's
summary 1069. The extracted netlist holds 1116 device instances (558 PMOS, 496 NMOS, 62
MIM): the extraction gives each finger its own instance. The planted fault (the met3 bars
from the switches to each unit capacitor's bottom plate left out) was caught by LVS.

The row judges the on-resistance of one side: top_p with the NMOS switches on and top_m
with the PMOS switches on, p_drv held low and m_drv high through 1 kohm and every enable
high, the weaker side counting. The testbench reads the conductance G at each port at 900
MHz and 1.8 GHz. The port's own capacitance to ground only adds susceptance, and with the
bottom plates' capacitance Cb across the switches the conductance follows
1/G = R (1 + Cb/C)^2 + 1/(w^2 C^2 R). The slope between the two frequencies gives
1/(C^2 R), and the series capacitance C of the 31 unit capacitors comes from a reference
instance of the same device in the testbench, which gives R. Note that a fit of G alone for
both R and C returns R (1 + Cb/C)^2, which in a trial run on the schematic read 12.17 ohm
instead of 7.70 ohm on side m at tt.

The extracted layout gives:

=========  ================  =========  =======
Corner     Extracted layout  Series C   Limit
=========  ================  =========  =======
tt         7.40 ohm          2.31 pF    10 ohm
ss_cold    9.16 ohm          2.65 pF    10 ohm
ss_hot     9.18 ohm          2.65 pF    10 ohm
ff_cold    6.12 ohm          1.99 pF    10 ohm
=========  ================  =========  =======

The weaker side is side m (PMOS) at every corner, and side p reads 5.25 ohm at tt. The
schematic was not simulated with the present widths. Two effects cancel in part in the
layout figures. The extracted coupling between top and bottom plates adds to C but not to
the reference, which raises the figure by (1 + Ctb/C)^2, about 12 % with 4.4 fF a unit
side. The extraction also splits the 2-finger PMOS switch into single-finger devices, which
the models give less resistance than the schematic's multi-finger device of the same total
width.

The extracted wiring capacitance on the port nets (the sum of every capacitor that touches
the net, from the same run), beside the unit of 18 transistors a side, is:

=================================  ===============  =====================================
Net                                Extracted        Unit of 18 transistors a side
=================================  ===============  =====================================
p_drv, m_drv                       140 fF, 135 fF   136 fF, 134 fF
top_p, top_m                       284 fF, 278 fF   279 fF, 273 fF
en[2] to en[7]                     235 fF           248 to 249 fF
en[8]                              195 fF           204 fF
en[1], en[0]                       224 fF, 174 fF   238 fF, 183 fF
=================================  ===============  =====================================

The drive rails and the top-plate straps run 4.8 um longer down the taller array, and the
bars and the enable buses 10.6 um shorter across the narrower one. Of each drive rail's
load, 64 fF is capacitance to vss and the substrate, most of it the met5 rail itself, 16
to 18 fF is to vdd, and 17 to 22 fF is coupling to the two top plates. The rest is
coupling to the enable buses and to the nodes beside each unit's drive input. Each enable
bus couples about 92 fF to each neighbouring bus, because the nine tracks run side by side
at 0.6 um pitch through every row. The buses only switch when the code changes.

Inner nodes of a unit
---------------------

The same capacitance extraction (net names of unit 30, the sum of every capacitor that
touches the net) gives each unit side its own wiring, which the unit schematic does not
carry:

==================  ================  ======================================================
Net                 Side p, side m    Largest parts on side p
==================  ================  ======================================================
d                   7.19, 7.36 fF     vdd 2.85, vss 1.29, kn 0.56, gp 0.52, bot 0.39
x                   1.38, 1.38 fF     vss 0.85, d 0.39
kp                  6.71, 6.87 fF     vss 2.11, vdd 2.07, kn 0.66, gp 0.64, bot 0.45
kn                  7.23, 7.37 fF     vdd 3.23, vss 1.23, bot 0.80, kp 0.66, d 0.56
gp                  7.44, 7.49 fF     vdd 3.20, vss 1.28, bot 0.76, kp 0.64, gn 0.62
gn                  5.93, 6.13 fF     vss 1.63, vdd 1.54, bot 0.91, gp 0.62, kn 0.47
bot                 14.58, 14.66 fF   top_p 4.44, vdd 4.37, vss 1.80, gn 0.91, kn 0.80
==================  ================  ======================================================

That is 50.5 fF on side p and 51.3 fF on side m, counting each coupling between two inner
nets on both. Of it the switch gates take 13.4 fF and the bottom plate 14.6 fF, of which
4.4 fF is coupling to the top plate and part of the series capacitance, so that the bottom
plate carries 10.1 fF of its own wiring. The unit of 18 transistors a side read, on side
p, d 6.76, kp 5.03, kn 4.30, gp 7.46, gn 6.11 and bot 14.06 fF, and 48.6 fF in all with
its two series nodes (3.7 fF). gp and gn are no larger, but kp and kn each grew by 1.7 to
2.9 fF. Their devices' strips are longer (M9's kn drain is 3.6 um, where the PMOS on gp
of the NAND2 that made kn was 0.42 um), kp's gate stub crosses five tracks, and kn's
track passes the PMOS switch. This run does not separate the three. The bottom plate's
largest part is still capacitance to vdd: the PMOS switch's drain strip runs between its
two source strips for the 8 um of each finger, and the plate lies over the nwell and the
small PMOS devices' source stubs. gp and gn each carry their lane along the full height of
their switch for the far gate contact.
