Main array layout
=================

The drawn array (``foudra_main_array``) is the only drawn block of Foudra. The main and the
peaking array are the same 31 units, so the whole, trim and array testbenches take this
cell, from its extraction, for both. It holds the 31
SCPA units of ``foudra_array`` in a 4 by 8 grid, each with its two unit capacitors and its
four compensation capacitors, and its netlist is ``spice/foudra_main_array.spice``, the
same 31 units and enables without the estimated wire loads. The layout is drawn by one
Magic Tcl script with the PDK's own device generators, and you rebuild it with::

    make layout

which writes ``build/layout/foudra_main_array.gds`` (the GDS is never committed). The
picture below is generated from that GDS, and you remake it with::

    $PYTHON_EXE scripts/layout_png.py build/layout/foudra_main_array.gds doc/main_array_layout.png

.. image:: main_array_layout.png
   :width: 60%

Unit cell
---------

The unit cell is 28.20 um wide and 35.50 um high, and it contains 38 devices: 32
transistors and 6 MIM capacitors. Side m is a copy of side p placed to its right. Each side
is drawn in nine columns from its left edge, each with its PMOS device above its NMOS
device, in the order of the signal path: the pdrv inverter, the two halves of the pa gate,
the switches, the two halves of the na gate, the ndrv inverter, and the two compensation
switches, which have no PMOS partner. Each gate therefore sits next to the stage that
drives it. Every device has its gate contact on top. From the bottom up the cell contains:

=============================== ============================================================
Row                             Contents
=============================== ============================================================
PMOS strip channel              one track for the PMOS drains (pa, pg, bot, ng, na)
vdd rail and n-tap              the vdd rail (0.6 um), and an n-tap strip under the PMOS row
PMOS row                        seven PMOS devices of each side in one nwell across the cell
PMOS gate channel               two tracks: the PMOS gates (pdrv, pa, pg, na, ndrv) and en
NMOS strip channel              four tracks for the NMOS drains (pa, bot, nx, na; pg, ng;
                                px, cp; cn)
vss rail and p-tap              the vss rail (0.6 um), and a p-tap strip under the NMOS row
NMOS row                        nine NMOS devices of each side
NMOS gate channel               two tracks: en, and the NMOS gates (pa, ng, na)
Drive rails                     m_ndrv, m_pdrv, p_ndrv, p_pdrv at 2 um pitch
Enable bus                      en[0] to en[8] at 0.6 um pitch
=============================== ============================================================

Sources drop straight onto their rail, and drains and gates run on met1 stubs to their
tracks, so that each track spans only the columns of its net. The nets that must reach
more than one channel (pa, pg, bot, ng, na, and pdrv and ndrv down from their rails to the
PMOS gates) cross the rows on met1 in the 0.6 um gaps between the columns, one net a gap,
with a via at each track of the net. The NMOS gates of the two inverters run straight up to
their rails. A met1 spine at the right edge of the cell joins both sides' en tracks to the
enable bus, and the array picks the unit's bit with one via on that spine.

The unit capacitor of each side lies over its PMOS row, and its bottom plate drops on one
via2 to the bot track of the PMOS strips, 0.1 um clear of the capacitor as capm.8 requires.
The two compensation capacitors (XC3 to XC6) of each side lie over the NMOS strip channel,
right of the top-plate strap and 1.2 um apart (capm.2b), and each bottom plate drops on one
via2 to its switch's track, so that cp and cn carry little wiring. Each top plate rises on
met4 to its rail. The size is ``compensation_size`` near the top of the script.

The devices are listed in one table at the top of the script, with name, kind, W, L, nf,
source and drain nets from left to right, and gate net, and the columns, the net of each
gap between columns, and the tracks of each channel in three more tables. When the unit
schematic changes you edit those tables. Nets that share a track must not overlap along it,
and the script stops with an error where they do. The offsets of the device strips and
gate contacts in the script hold for L = 0.15 um only, and the script stops with an error
for any other length.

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

No dummy units are drawn. The one empty slot holds only the rails of its row, so the
schematic has no dummies either. The units on the edge of the grid see no neighbour on their
outer side, which a ring of dummy units would correct at the cost of more area and more rail
load.

The met3 bars at the left edge gather each row's rails and enable tracks, with a static bar
between any two drive bars, and 1.2 um clear of the unit capacitors' bottom plates in the
first column (capm.2b_a). The top plates are joined by 4 um met4 straps over each column
of capacitors, top_p by a met4 bar above the array and top_m by one below it. The whole
array is 132.10 um by 289.96 um.

Ports
-----

Every port is labelled on metal in the top cell.

================================  ======  ===================================================
Port                              Layer   Place
================================  ======  ===================================================
p_pdrv, p_ndrv, m_pdrv, m_ndrv    met3    vertical bars at the left edge, label at the top end
en[8] to en[0]                    met3    vertical bars at the left edge, label at the top end
vdd, vss                          met3    vertical bars at the left edge, label at the top end
top_p                             met4    bar along the top edge
top_m                             met4    bar along the bottom edge
================================  ======  ===================================================

Sign-off results
----------------

The layout figures below come from one ``signoff run signoff/foudra_main_array.toml`` on
the extracted layout, which ended in SIGNOFF PASS. DRC found no violation in the PDK's KLayout
deck (one thread) or in Magic's full rules. Density rules, which run only on cells marked
for them, and antenna rules were not run. LVS matched 1195 devices and 17 ports. The
extraction is of capacitance only, so the netlist has no wire resistance. The planted fault
(the via2 from each unit capacitor's bottom plate to its bot track left out) was caught by
LVS.

The row judges the on-resistance of one side: top_p with the NMOS switches on and top_m
with the PMOS switches on, the drive rails held through 1 kohm and every enable high, the
weaker side counting. The testbench reads the conductance G at each port at 900 MHz and
1.8 GHz. The port's own capacitance to ground only adds susceptance, and with the bottom
plates' capacitance Cb across the switches the conductance follows
1/G = R (1 + Cb/C)^2 + 1/(w^2 C^2 R). The slope between the two frequencies gives
1/(C^2 R), and the series capacitance C of the 31 unit capacitors comes from a reference
instance of the same device in the testbench, which gives R. Note that a fit of G alone for
both R and C returns R (1 + Cb/C)^2, which in a trial run on the schematic read 12.17 ohm
instead of 7.70 ohm on side m at tt.

The schematic values come from ``signoff sim signoff/foudra_main_array.toml main_array
--corner CORNER --samples 0 --schematic`` with the same testbench:

=========  ================  ==========  =========  =======
Corner     Extracted layout  Schematic   Series C   Limit
=========  ================  ==========  =========  =======
tt         7.60 ohm          7.70 ohm    2.31 pF    10 ohm
ss_cold    9.46 ohm          9.49 ohm    2.65 pF    10 ohm
ss_hot     9.44 ohm          9.48 ohm    2.65 pF    10 ohm
ff_cold    6.30 ohm          6.44 ohm    1.99 pF    10 ohm
=========  ================  ==========  =========  =======

The weaker side is side m (PMOS) at every corner. Side p reads 5.33 ohm on the layout and
5.57 ohm on the schematic at tt. Two effects of about the same size cancel in the layout
figures, so read them with care. The extracted coupling between top and bottom plates
(154 fF a side) adds to C but not to the reference, which raises the figure by
(1 + Ctb/C)^2, about 14 %. The extraction also splits the 4-finger PMOS and 2-finger NMOS
switches into single-finger devices, which the models give 9 % and 25 % less resistance
than the schematic's multi-finger devices of the same total width. That comes from a DC
test at tt of one device of each kind, run by hand. A hand-run copy of the tt testbench on
the single-row layout drawn before, with the plate coupling taken out of the extracted
netlist, read 6.77 ohm (side m) and 4.72 ohm (side p). It was not repeated on the present
layout.

The extracted wiring capacitance on the port nets (the sum of every capacitor that touches
the net, from the same run) is:

=================================  ===============  =====================================
Net                                Extracted        First-cut estimate
=================================  ===============  =====================================
p_pdrv, p_ndrv                     322 fF, 342 fF   50 fF
m_pdrv, m_ndrv                     299 fF, 310 fF   50 fF
top_p, top_m                       328 fF, 300 fF   30 fF
en[2] to en[7]                     314 to 316 fF    20 fF
en[8]                              274 fF           20 fF
en[1], en[0]                       284 fF, 213 fF   10 fF
=================================  ===============  =====================================

From 10 to 20 fF of each drive rail's load is coupling to the bottom plates of the
compensation capacitors, which lies in parallel with them. Most of the rest is capacitance
to vss and the substrate and coupling to the neighbouring rails and buses. Of the top
plates' load, 154 fF is coupling to the bottom plates, which is part of the series
capacitance, and 78 fF (top_p) and 68 fF (top_m) is capacitance to vss. These loads are
several times the first-cut estimates that the LO buffer was sized for. The estimates in
``foudra_array``, which now serves only as the load in the short LO buffer testbench,
follow this extraction. Mismatch of the drawn array is that of its extracted devices,
which the whole testbench's mismatch samples draw.

Inner nodes of a unit
---------------------

The same capacitance extraction (``signoff run signoff/foudra_main_array.toml`` on
2026-12-21, extracted layout; net names of unit 30, the sum of every capacitor that
touches the net) gives each unit side its own wiring, which the unit schematic does not
carry:

==================  ==========  ==========================================================
Net                 Extracted   Largest parts
==================  ==========  ==========================================================
pa                  5.8 fF      vdd 2.1, vss 1.5, px 0.7, p_pdrv 0.5
na                  5.9 fF      vdd 2.0, vss 1.3, ng 1.1, p_ndrv 0.5
pg                  9.1 fF      vdd 4.8, px 1.3, bot 1.0, vss 0.9
ng                  8.5 fF      nx 2.4, vdd 2.2, vss 1.2, na 1.1
bot                 16.7 fF     vdd 7.7, top_p 4.1, vss 2.2
px, nx              3.6, 3.9    vss, pg, ng
cp, cn              2.7, 3.7    vss 1.5, 1.7
==================  ==========  ==========================================================

That is about 60 fF a unit side that switches each LO period, against about 99 fF on the
single-row unit drawn before (pa 14.9, na 14.1, pg 15.5, ng 12.2, bot 18.9, px and nx 5.3
and 5.5, cp and cn 6.4 and 6.0 fF). By hand arithmetic (C V^2 f at 1.8 V and 900 MHz,
every part counted as if to ground, so an upper bound) it takes up to about 0.18 mW a unit
side, or 11 mW for the 62 sides of one array with every unit on. The bottom plate's
largest part is capacitance to vdd, and 4.1 fF is coupling to the top plate, which is part
of the series capacitance.

The wiring on cp and cn sets how much each unit's compensation adds. By hand arithmetic:
when en is low, each idle unit's 2.9 fF capacitor loads its rail through about 3 fF of
wiring to ground (about 1.5 fF in series), so enabling a unit adds about 1.4 fF to the
rail, against about 0.9 fF on the single-row unit. No run measured this step alone.
