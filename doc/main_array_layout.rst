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

The unit cell is 53.56 um wide and 42.22 um high, and it contains 38 devices: 32
transistors and 6 MIM capacitors. Side p fills the left half and side m is its mirror image
in the right half. Each half has its seven PMOS devices in one nwell and its nine NMOS
devices next to them, all in one row with every gate contact on top. Drains and sources
leave downwards on met1 to horizontal met2 tracks, and gates leave upwards. The nets that
appear on both sides of the row (pa, na, pg, ng) cross it on met1 in the gaps between NMOS
devices. From the bottom up the cell contains:

=============================== ============================================================
Row                             Contents
=============================== ============================================================
Capacitors                      one cap_mim_m3_1 (5.95 um by 5.95 um) under each half, its
                                met3 bottom plate strapped up to the bot track
Bottom channel                  vss and vdd rails (0.6 um), then bot, nx, px, ng, pg, na, pa,
                                cn, cp
Taps                            an n-tap strip under each PMOS group, a p-tap strip under
                                each NMOS group, each tied at both ends
Devices                         one row of 32 transistors, sizes as in the unit schematic
Top channel                     ng, pg, na, pa and the unit's en track
Drive rails                     m_ndrv, m_pdrv, p_ndrv, p_pdrv at 2 um pitch, each with a
                                compensation capacitor (1.15 um by 1.15 um) centred on it
Enable bus                      en[0] to en[8] at 0.6 um pitch
=============================== ============================================================

The drive rails are spread to 2 um pitch to cut the coupling between neighbouring rails,
which made up most of each rail's load in an earlier extraction at 0.6 um pitch. A met1
spine joins the unit's en track to the enable bus, and the array picks the unit's bit with
one via on that spine.

Each compensation capacitor (XC3 to XC6) sits over the PMOS group of its side, centred on
its own drive rail, so that its bottom plate overlaps no other rail. The top plate is
tied to the rail on the left through via3 and via2, at least 1.34 um from the capacitor as
capm.11 requires. The bottom plate drops on a met3 leg to its track (cp or cn) in the bottom
channel, which runs to the drain of its switch (XM29 to XM32). The switches sit at the end
of each NMOS group next to the PMOS group, with their gates on the en track. Both pairs
stay clear of the drive gate stubs at the outer ends of the row and of the met4 straps of
the unit capacitors. The size is ``compensation_size`` near the top of the script, and the
pitch of the pair leaves room for 1.5 um. With the size set to 1.0 um and to 1.5 um,
``signoff run signoff/foudra_main_array.toml --only drc`` found no violation either.

The devices are listed in one table at the top of the script, with name, kind, W, L, nf,
group, source and drain nets from left to right, and gate net. When the unit schematic
changes you edit that table. A new net also needs a track in ``top_tracks`` or
``bottom_tracks``, and a net that must reach both channels needs an entry in ``crossings``.
Note that the crossings count group boundaries from the middle of the unit, so a new device
goes first in its group in the table, to leave them in place. The offsets of the device
strips and gate contacts in the script hold for L = 0.15 um only, and the script stops with
an error for any other length.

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
between any two drive bars. The top plates are joined by 4 um met4 straps over each column
of capacitors, top_p by a met4 bar above the array and top_m by one below it. The whole
array is 232.54 um by 343.76 um.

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
for them, and antenna rules were not run. LVS matched 1178 devices and 17 ports. The
extraction is of capacitance only, so the netlist has no wire resistance. The planted fault
(the via2 under each unit capacitor's bottom-plate strap left out) was caught by LVS.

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
ss_cold    9.48 ohm          9.49 ohm    2.65 pF    10 ohm
ss_hot     9.46 ohm          9.48 ohm    2.65 pF    10 ohm
ff_cold    6.28 ohm          6.44 ohm    1.99 pF    10 ohm
=========  ================  ==========  =========  =======

The weaker side is side m (PMOS) at every corner. Side p reads 5.30 ohm on the layout and
5.57 ohm on the schematic at tt. Two effects of about the same size cancel in the layout
figures, so read them with care. The extracted coupling between top and bottom plates
(138 fF a side) adds to C but not to the reference, which raises the figure by
(1 + Ctb/C)^2, about 12 %. The extraction also splits the 4-finger PMOS and 2-finger NMOS
switches into single-finger devices, which the models give 9 % and 25 % less resistance
than the schematic's multi-finger devices of the same total width. That comes from a DC
test at tt of one device of each kind, run by hand. In a hand-run copy of the tt
testbench with the plate coupling taken out of the extracted netlist, the switches read
6.77 ohm (side m) and 4.72 ohm (side p).

The extracted wiring capacitance on the port nets (the sum of every capacitor that touches
the net, from the same run) is:

=================================  ===============  =====================================
Net                                Extracted        First-cut estimate
=================================  ===============  =====================================
p_pdrv, p_ndrv                     344 fF, 346 fF   50 fF
m_pdrv, m_ndrv                     335 fF, 334 fF   50 fF
top_p, top_m                       347 fF, 320 fF   30 fF
en[2] to en[7]                     467 to 468 fF    20 fF
en[8]                              385 fF           20 fF
en[1], en[0]                       434 fF, 320 fF   10 fF
=================================  ===============  =====================================

About 17 fF of each drive rail's load is coupling to the bottom plates of its own
compensation capacitors, which lies in parallel with them and adds about 0.54 fF to each
3.4 fF capacitor. Most of the rest is capacitance to vss and the substrate and coupling to
the neighbouring rails and buses, over rails that grew with the wider unit. Of the top plates'
load, 138 fF is coupling to the bottom plates, which is part of the series capacitance, and
121 fF (top_p) and 111 fF (top_m) is capacitance to vss. These loads are several times the
first-cut estimates that the LO buffer was sized for. The estimates in ``foudra_array``,
which now serves only as the load in the short LO buffer and unit testbenches, follow
this extraction. Mismatch of the drawn array is that of its extracted devices, which the
whole testbench's mismatch samples draw.

Inner nodes of a unit
---------------------

The same capacitance extraction (``signoff run signoff/foudra_main_array.toml`` on
2026-12-21, extracted layout; net names of unit 30, the sum of every capacitor that
touches the net) gives each unit side its own wiring, which the unit schematic does not
carry:

==================  ==========  ==========================================================
Net                 Extracted   Largest parts
==================  ==========  ==========================================================
pa                  14.9 fF     vss 3.9, na 3.1, en[0] 2.3, vdd 2.1
na                  14.1 fF     pa 3.1, vss 3.1, pg 2.7, vdd 2.1
pg                  15.5 fF     vdd 3.7, na 2.7, ng 2.5, px 2.1
ng                  12.2 fF     vss 2.8, vdd 2.7, pg 2.5, na 1.3
bot                 18.9 fF     vdd 6.9, vss 5.7, top 4.5
px, nx              5.3, 5.5    vss, pg, ng
cp, cn              6.4, 6.0    vss 2.9, 2.8
==================  ==========  ==========================================================

That is about 99 fF a unit side that switches each LO period, more than the 71 fF unit
capacitor. By hand arithmetic (C V^2 f at 1.8 V and 900 MHz, every part counted as if to
ground, so an upper bound: couplings between nets that move together cost less) it takes
up to about 0.29 mW a unit side, or 18 mW for the 62 sides of one array with every unit
on, which no schematic run paid. The single device
row puts each driver 10 to 20 um from the device that it drives, with the tracks of both
channels and a crossing on each inner net. A run with the track pitch widened from 0.6 to
1.0 um changed these figures by less than 1 fF each (Design failures, "Drawn units' inner
wiring"), so most of it is the stubs and tracks' capacitance to the rails and the
substrate, not track to track.

The wiring on cp and cn also weakens the compensation. By hand arithmetic: when en is
low, each idle unit's 2.9 fF capacitor still loads its rail through 6 fF of wiring to
ground (about 2 fF in series), so enabling a unit adds only about 0.9 fF to the rail
instead of 2.9 fF. No run measured this step alone.
