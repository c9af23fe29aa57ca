Design failures
===============

Each entry gives what failed, where it was seen, the cause and the fix. Figures come from
transistor-level ngspice runs of the schematics at tt unless another corner is named.

LO buffer drove the rails straight from its split-output stage
--------------------------------------------------------------

The first LO buffer ended in one split-output stage per side whose PMOS and NMOS drains were
the rails themselves, joined by an always-on pass gate. The rails carry about 200 fF, so the
edge that came through the pass gate took 220 ps, the dead time at the switch gates was 80
to 120 ps, and code 62 gave 13.7 dBm. These figures come from a scratch block run of two LO
buffers, two arrays and the output network with static enables, which is not kept in the
project.

Fix: the split-output stage now drives only small nodes, and each rail has its own two-
inverter driver chain. Code 62 then gave 15.8 dBm and 41 % in the same scratch run.

One switching edge overlapped
-----------------------------

With equal PMOS and NMOS drive chains in the LO buffer the non-overlap was +38 ps on the
rising output edge and -10 ps on the falling one (scratch block run). The unit's PMOS gate
path (fixed inverter, NAND2, 16 um gate) is about 20 ps slower than its NMOS gate path,
which moves one edge earlier and the other later.

Fix: the NMOS drive chain's first inverter is made weaker than the PMOS chain's, which
delays the NMOS drive on both edges and evens the two non-overlaps.

Dead time from a pass gate did not hold over corners
----------------------------------------------------

With an always-on pass gate between the split outputs, the non-overlap at the switch gates
ran from 11 ps at ff_cold to 92 ps at ss_cold (unit testbench), because the pass gate's
resistance follows the gate overdrive.

Fix: a high-resistance poly resistor (0.35 um by 4 um) replaces the pass gate. The spread
narrowed to 18 ps at ff_cold and 70 ps at ss_cold. The row nonoverlap_max (60 ps) still
misses at ss_cold and stays open.

AM-PM of 30 degrees in the first whole-circuit run
---------------------------------------------------

The first whole run (unit capacitor 155 fF, primaries 13 nH) gave 30 degrees of AM-PM and an
INL of 1.14 LSB. The phase moved about 0.8 degree a code over the main half and little over
the peaking half. Probing one unit's bottom plate at codes 4 and 31 in the scratch block run
showed why: at low codes the top node is held by the units that are off, so each switch
slews its own capacitor through the full supply, current-limited, in 130 ps; at code 31 the
plates move with the top node, and during the dead time the loop current moves them ahead of
the switch. The bottom-plate edge moved by 83 ps (27 degrees) between the two codes. In the
scratch block run, switches twice as wide cut the spread between codes 4 and 31 to 13
degrees at 30 % more supply power, and less dead time cut it by 5 degrees.

Fix, in part: the unit capacitor is halved to 76 fF and the primaries doubled to 26 nH (the
secondaries halved to 3 nH, the series capacitor 5.2 pF), which halves the charge that each
switch moves at no cost in efficiency. The second whole run at tt (plain ngspice, with a
two-inverter stand-in for the delay line) gave 16.6 degrees and 0.997 LSB. The rows ampm and
inl stay open.

The first sign-off run over the corners gave 16.6 degrees at tt, 37.6 at ss_cold, 31.4 at
ss_hot and 6.2 at ff_cold. The network bench shows the load detuned by +8 degrees
(inductive) at the slow corners, where the MIM capacitance is high, and by -22 degrees
(capacitive) at ff_cold. The detuning sets the phase of the loop current at the switching
instants, and so how far it moves the plates during the dead time, which suggests that a
network tuned slightly capacitive at every corner would cut the AM-PM. This is not tried
yet.

LO buffer phase split skewed over corners
-----------------------------------------

The pass gate that makes the complement path without an inversion matched the true path's
inverter at tt only: the skew at the end of the split was 18 to 27 ps with weak (0.5/1)
cross-coupled pairs. Stronger pairs (1.5/3) pull it to 7 ps at tt and 14 ps at ss_cold. The
row antiphase_skew (5 ps) stays open.

Delay line trim range
---------------------

A delay of about 120 ps at code 4 with every step between 5 and 8 ps could not be had
together with at most 300 ps at ss_cold, code 0: the step falls with the code as the added
current grows, and a second starved stage adds 60 ps before any trim. One starved stage is
used. Code 4 is 138 ps at tt and the steps run from 3.5 to 7.7 ps, all positive.

Peaking LO gate too slow into the delay line
--------------------------------------------

The first LO gate ended in a NAND2 of 1 um devices and a 3/1.5 inverter. The delay line's
starved inverter has 14 um of gate behind it, so the gate's output edges took 137 ps, and
`signoff sim` of the lo_gate testbench at tt gave 115 ps of delay on the rising edge, 129
ps on the falling one and a duty cycle 1.25 % above the input's.

Fix: the output inverter is 11/5 and the NAND2 has a 6.25 um PMOS on in against 4 um
NMOS, with a 1 um PMOS on the enable, which only holds the output while stopped. The same
testbench gives 79 ps and a duty change of 0.03 % at tt, and at most 112 ps and 0.43 % at
the other corners.

Peaking LO gate cut its first pulse short at ss_cold
----------------------------------------------------

The first holding latch set and reset itself through three-input NOR gates (three 0.84 um
PMOS in series) into a minimum NOR2 latch that also drove the wide NAND2 of the output.
At ss_cold it took most of the low half period to settle, so where run rose early in a high
half period the AND input was still rising with the next LO edge. The lo_gate testbench at
ss_cold gave a first pulse 120 ps late and a narrowest pulse of 66.6 % of the half period.

Fix: the holding latch is one node (held_b) with a weak keeper. A NOR2 of in and the
sampled run drives a 1 um NMOS that sets it, and two 1.5 um PMOS in series (in and the
sampled run) reset it. An inverter buffers it from the output NAND2. The lo_gate testbench
at ss_cold gives a narrowest pulse of 99.2 %.

LO pumped supply current into the stopped gate
----------------------------------------------

With in next to the output in the NAND2 stack of the output AND, a stopped gate drew 30
to 40 nA averaged over whole LO periods at ss_cold, against 0.04 nA with in held still
(scratch runs of one gate). Each rising LO edge charged the stack node from vdd through
the in NMOS, and the falling edge pushed it down again through the gate capacitance.

Fix: in is next to the rail, where the stack node is charged from ground. The same scratch
run gives 4 to 8 nA, at a cost of about 10 ps of delay. Three periods after a stop the
lo_gate testbench still reads 33 to 67 nA over the corners, because the stack nodes that
were charged while running settle slowly. In a scratch run at ss_cold, made before the
holding latch was changed, the current fell to 13 nA 25 periods after the stop.

Peaking LO gate truncates a pulse when run rises 116 ps before a falling LO edge
--------------------------------------------------------------------------------

This failure is open. A scratch sweep at ss_cold of the run edge in steps of 0.3 ps, each
gate loaded by a delay line, found a window in which the sampling latch is caught
half set by the falling LO edge and resolves late. With the run edge 116.45, 116.15 and
115.85 ps before the falling edge of in, the first output pulse was 95.3, 90.0 and 79.9 %
of the half period, because the latch output reached the AND after the next rising LO
edge. 0.3 ps on either side the pulse was whole, or the start moved to the next period.
The window below 90 % is about 0.4 ps of the 1111 ps period at ss_cold, so the sixteen
phases of the lo_gate testbench do not land in it.

The cause is the time left to resolve: the sampling latch decides at the falling LO edge,
and the holding latch and its buffer need most of the low half period at ss_cold, so
little of it is left for the sampling latch to resolve in. A further latch stage ahead of the
sampling latch, open while in is low, would give it a whole half period more and shrink
the window by several orders, at the cost of one more LO period of latency on start and
stop.

AM-PM over the corners, array testbench
---------------------------------------

The array testbench (two LO paths, the main and the peaking array with static enables, the
output network) reproduced the first sign-off run: 16.8 degrees at tt, 37.9 at ss_cold,
31.6 at ss_hot and about 6 at ff_cold, 28.3 % at code 31 at tt. At tt the bottom plate of a
main unit crossed half supply 40 ps later at code 2 than at code 31, while its switch gates
crossed at the same instants at every code. At code 2 the plate started to move only when
the PMOS gate had fallen to about 0.7 V and took 65 ps from 10 to 90 %. At code 31 it took
30 ps, because the plates and the top node swing together. The attempts below were each run
on that testbench at all four corners, on schematic arrays with the first-cut wire loads
(50 fF a drive rail), codes 2, 18, 31 and 62, trim code 4 and no LO gate. The AM-PM is the
peak to peak over those four codes.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 14 16

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - code 31, tt
     - non-overlap
   * - first cut (poly resistor L = 4 um)
     - 16.8
     - 37.9
     - 31.6
     - 6
     - 28.3 %
     - 18 ps at ff_cold
   * - 1: poly resistor L = 1.5 um
     - 12.1
     - 30.1
     - 23.0
     - 6.5
     - 28.1 %
     - -1.6 ps at ff_cold
   * - 2: switch-gate NAND2 gates and fixed inverters twice as wide
     - 13.8
     - 33.0
     - 26.3
     - 4.8
     - 24.2 %
     - not run
   * - 3: break-before-make in each unit (NAND3 and AOI21 fed back from the opposite gate)
     - not run
     - not run
     - not run
     - not run
     - not run
     - 98 ps at tt, 67 to 178 ps
   * - 4: 8.6 fF MIM switched onto each drive rail by en, L = 1.5 um
     - 27.0
     - failed
     - 36.2
     - 18.6
     - 24.7 %
     - not run
   * - 5: 2.4 fF switched MIM, L = 3 um
     - 4.2
     - 14.4
     - 10.7
     - 0.4
     - 27.4 %
     - 11.4 ps at ff_cold
   * - 6: 3.4 fF switched MIM, L = 3 um
     - 3.8
     - 9.3
     - 8.0
     - 2.7
     - 27.1 %
     - 11.4 ps at ff_cold

A shorter resistor cut the dead time and the AM-PM at every slow corner, but let both
switches conduct at ff_cold. Wider gate drivers gave sharper gates but every idle unit's
fixed inverters charge the wider NAND inputs too, so code 31 lost 4 points of efficiency
for 3 degrees. The break-before-make unit added an inverter, a three-high stack and a
two-high PMOS pull-up to each gate path, and the gates then moved 100 to 180 ps apart; it
was not taken further.

A MIM capacitor that each enabled unit switches onto its drive rails delays the rail edges
by a fixed amount per code, which is the code-dependent term with the opposite sign. It is
built of the same kinds of device as the charge term (a MOS driver charging MIM), so it
follows that term over the corners: at 2.4 fF the main half was within 0.7 degree at tt,
0.1 at ff_cold, 2.8 at ss_hot and 6.3 at ss_cold. At 8.6 fF it turned the sign over at
every corner and stalled the slow corners' rail drivers. What remains after compensation
is the peaking half, 3.5 to 8 degrees from code 31 to code 62 at the slow corners: there
the main unit's plate crossed 22 ps earlier at code 62 than at code 31 at ss_cold, because
the loop current doubles and moves the floating plates during the 50 to 60 ps dead time of
the falling edge. The next step is therefore a dead time that follows the MOS rather than
the poly resistor.

LO buffer rails too weak for the extracted rail load
----------------------------------------------------

With the wire loads from the extraction of the drawn main array (about 300 fF a rail when
this was seen, 335 to 345 fF now) and the compensation capacitors in every unit, each rail
carries about 500 fF. The LO buffer had been sized for 200 fF on the PMOS drive and 120 fF
on the NMOS drive. In `signoff sim` of the lo_buffer and unit testbenches (schematics, all
four corners) the m-side NMOS drive never crossed half supply at ss_cold, the unit testbench
found no threshold crossings at ss_cold and ss_hot, and the dead time between the rails on
their rising edge was 136 ps at tt. The non-overlap at the switch gates was -3.0 ps at
ff_cold on the rising output edge.

Fix: each rail now has a four-inverter chain (1/2, 3/6, 8/16, 20/40), the same on both rails
because both carry about the same load.

Cross-coupled non-overlap loop too slow
---------------------------------------

The first replacement for the poly resistor was a NAND2 and a NOR2 on each side,
cross-coupled through one inverter each from the other gate's output. The loop holds four
gates, and it gave a non-overlap of 93 ps at tt and 182 ps at ss_cold on the falling output
edge, with 3 ps at tt and -3 ps at ss_hot on the rising one (same benches, all four
corners). The dead time needed at the rails is only a fraction of that loop.

Fix: the late input of both gates is a delayed copy of the LO taken through two small
inverters, so the dead time is the delay of that pair and can be set below one loop time.
The NMOS drive chain starts with a weak 0.52/1.05 inverter, which shifts the NMOS drive
later on both edges by about the extra delay of the unit's PMOS gate path. At the switch
gates the non-overlap is now 16.3 to 25.3 ps at tt, and at ff_cold 11.6 ps on the rising
output edge and 12.6 ps on the falling one.

Falling-edge non-overlap still long at ss_cold
----------------------------------------------

With the delayed-copy generator the falling output edge gets 74 to 79 ps of non-overlap at
ss_cold and 58 to 59 ps at ss_hot, against 12.6 ps at ff_cold (same benches). The rail dead
time on that edge follows the gate delay: 58 ps at ff_cold and 120 ps at ss_cold. The unit's
gate paths and thresholds take a nearly fixed part of it before the switches see it (41 to
46 ps at ff_cold and ss_cold, 61 ps at tt, 70 ps at ss_hot), so the non-overlap at the
switches grows far more than the gate delay does. With that loss, a dead time that scales by
2.1 from ff_cold to ss_cold cannot hold both 10 ps at ff_cold and 60 ps at ss_cold on this
edge. The row nonoverlap_max stays open. A break-before-make from the opposite switch gate
inside each unit would remove the fixed loss.

Enable delay change with the compensation capacitors
----------------------------------------------------

Every enabled unit grounds a 2.9 fF MIM capacitor on each rail, so all enables high add
about 90 fF to a rail. With the 20/40 rail drivers the lo_buffer testbench gives an enable
delay change of 11.9 ps at tt, 24.8 ps at ss_cold, 19.4 ps at ss_hot and 7.2 ps at ff_cold.
Driving that charge within 2 ps would take a rail driver several times larger and would also
cancel the compensation, which relies on this delay. The row enable_delay_change stays open
until the compensation and the row are reconciled.

LO buffer phase split still skewed at the slow corners
------------------------------------------------------

Most of the skew between a3 and b3 came from their rising edges being slower than their
falling edges, since a3 rises while b3 falls and the reverse. Widening the last stage's PMOS
to 10/4 (and the cross-coupled pair to 5/2) and the pass gate to 1.8/0.7 brought the skew to
2.9 ps at tt and 2.4 ps at ff_cold, but it is still 7.7 ps at ss_cold and 6.2 ps at ss_hot
(lo_buffer testbench), probably because the PMOS to NMOS strength ratio moves with
temperature. The row antiphase_skew stays open.

Drawn main array loads the drive rails six times the estimate
-------------------------------------------------------------

The capacitance extraction of the drawn main array gave 335 to 345 fF on each drive rail
(about 1.7 mm of met2 from unit to unit), 110 to 120 fF from each top plate to ground, and
390 to 470 fF on each enable bus, against the first cut's estimates of 50, 30 and 20 fF.
The first-cut LO buffer could not swing such a rail at ss_cold, and the decoder's registers
took more than two LO cycles to swing an enable bus. The estimates in ``foudra_array`` (the
peaking array, still a schematic) now follow the extraction, the LO buffer drives each rail
through a four-stage chain, and kit buffers (sky130_fd_sc_hd__buf_8) drive the enable buses.

In the first array testbench runs with the extracted main array, the NMOS gate of a unit
took 250 ps to fall at tt and fell after the PMOS gate, so both switches conducted: the
weak NAND2 behind it (1.5/1 um) drove the gate through the unit's own met2 tracks, which
the schematic does not carry. Its NAND2 is now 2.2/1.8 um, with a fixed inverter of
1.1/0.55 um ahead of it.

Compensation and efficiency against the real loads
--------------------------------------------------

With the real rail loads and the four-stage LO buffer, the array testbench (schematic
arrays with the extracted loads, codes 3, 17, 31 and 62, trim code 5) gave the following.
The AM-PM column is the peak to peak over the four codes, and efficiency and output power
come from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Attempt
     - AM-PM tt, ss_cold, ss_hot, ff_cold (deg)
     - code 31 efficiency, ss_hot
     - code 62 efficiency, ss_hot
     - output power, ss_cold
   * - 7: 6.6 fF compensation, NAND2 for the NMOS gate 3/2.5 um
     - 5.7, 11.8, 13.1, 1.3
     - 19.9 %
     - 27.4 %
     - 12.8 dBm
   * - 8: 4.8 fF compensation, NAND2 3/2.5 um
     - 8.4, 16.9, 17.2, 2.4
     - 20.6 %
     - 28.3 %
     - 13.1 dBm
   * - 9: 2.9 fF compensation, NAND2 2.2/1.8 um (kept)
     - 11.8, 23.8, 22.9, 4.4
     - 21.9 %
     - 29.8 %
     - 13.3 dBm
   * - 10: 4.2 fF compensation, NAND2 2.2/1.8 um
     - 9.5, 19.1, 19.1, 3.1
     - 21.3 %
     - 29.1 %
     - 13.1 dBm

The larger compensations flatten the main half within 1 to 7 degrees, but each step of
compensation, gate drive or LO buffer strength costs efficiency at the slow corners, where
the first cut had 26.2 % at code 31 and 38.5 % at code 62 on the first-cut wire estimates.
Most of the loss is the drive rails: four rails of about 0.5 pF each at 900 MHz take about
6 mW an LO buffer at tt. In attempt 9 the peaking half (code 31 to 62) rises by 4.8 degrees
at tt, 6.9 at ss_cold, 7.7 at ss_hot and 1.3 at ff_cold. Part of it is a skew between the
two LO paths, which the trim search at tt can take up, and the rest grows with the switch
resistance at the slow corners. Attempt 9
is kept because it is the one that holds the efficiency rows nearest their limits. The
rows ampm, array_ampm_main and array_ampm stay open with these figures. Closing them needs
lighter drive rails (a floorplan that feeds each row of units from a trunk, or rails on
a higher metal), which is the next layout change.

Extracted main array lags the schematic peaking array
-----------------------------------------------------

With the extracted main array in the array testbench (attempt 9's sizes, trim code 5), the
output at code 62 came out 22 degrees ahead of code 31 at tt, and at ss_cold the code-62
amplitude fell from 1.46 V (schematic arrays) to 0.96 V. Each drawn unit carries 12 to 15
fF of its own wiring on each inner node (pa, na, pg, ng), which the unit schematic does not,
so the drawn units' gate paths are slower than those of the schematic peaking array. The
two arrays then add out of phase at the higher codes, far beyond the trim range, and at tt
the NMOS gate of a drawn unit fell no earlier than its PMOS gate, so its switches overlapped
on the rising output edge (gate midpoints 20 ps apart against 52 ps on the schematic).
Spacing the two sides' drive rails 3 um further apart cut the antiphase coupling between
m_pdrv and p_ndrv from 52 to 24 fF but changed neither figure. The whole testbench at ss_hot
gave 10.0 dBm, 15.5 % at code 62, 14.4 % at code 31, 52 degrees of AM-PM and 12 rising steps.

The fix is not in yet. Either the peaking array takes the same drawn cell, so that both
paths carry the same wiring, or the unit's inner nodes get estimated wire loads that the
schematic peaking array carries too, with the unit's gate drivers sized for them.

Both arrays take the drawn cell
-------------------------------

Attempt 11. The peaking array is the same 31 units as the main array, so the whole, trim and
array testbenches now take the drawn cell, from its extraction, for both, and the two paths
carry the same wiring. The array testbench (codes 3, 17, 31 and 62, trim code 5) gave the
figures below. The first row comes from the sign-off run with the drawn main array and the
schematic peaking array (``.ci/run`` on a clean clone, 2026-12-21); the others come from
``signoff sim signoff/foudra.toml array`` at the four corners with both arrays extracted,
run on a copy of the project before the change was committed.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (array testbench)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - AM-PM, codes 3 to 62 (deg), drawn main and schematic peaking array
     - 31.8
     - 55.5
     - 52.4
     - 19.9
   * - AM-PM, codes 3 to 62 (deg), both arrays drawn
     - 16.9
     - 40.3
     - 32.6
     - 8.9
   * - AM-PM, codes 3 to 31 (deg), both arrays drawn
     - 10.6
     - 26.8
     - 21.4
     - 6.2
   * - output power at code 62 (dBm), both arrays drawn
     - 15.1
     - 12.6
     - 12.2
     - 16.6
   * - efficiency at code 62 (%), both arrays drawn
     - 28.4
     - 23.3
     - 21.3
     - 30.3
   * - efficiency at code 31 (%), both arrays drawn
     - 18.5
     - 16.5
     - 14.7
     - 20.1

The two halves now add in phase (code 62 at ss_cold rose from 9.7 to 12.6 dBm), which
is kept. The main half and the efficiency at code 31 did not move, because they belong to
the drawn unit alone. ``make trim`` on this circuit then recorded code 3, and the CI run
(whole testbench, both arrays extracted, trim code 3) gave AM-PM 15.3, 38.1, 30.6 and 7.8
degrees, 12.65 dBm at ss_cold and 12.24 at ss_hot, efficiency at code 62 of 28.3, 23.5,
21.3 and 30.1 %, at code 31 of 18.5, 16.4, 14.6 and 19.9 %, 15 rising steps at every
corner, and INL 0.64 to 0.79 LSB over the six mismatch samples at tt.

Drawn units' inner wiring
-------------------------

The extraction gives each unit side about 99 fF of wiring on the nets that switch every
LO period (pa, na, pg and ng 12 to 16 fF each, the bottom plate 19 fF, px, nx, cp and cn
5 to 6 fF each; Main array layout, "Inner nodes of a unit"). By hand arithmetic (C V^2 f at
1.8 V and 900 MHz) that is up to about 18 mW for one array with every unit on. The wiring
study below puts that wiring on the schematic unit and reproduces the fall of the
efficiency at code 31 from 21.9 % (schematic arrays, attempt 9) to 14.7 % at ss_hot
(14.9 % in the study). By hand arithmetic from the extracted capacitances, the wiring on
cp and cn also cuts the compensation step from 2.9 fF to about 0.9 fF a unit (an idle
unit's capacitor still loads its rail through that wiring), which weakens the
compensation on the drawn arrays; no run measured that step alone.

Attempt 12: the track pitch of the unit's channels widened from 0.6 to 1.0 um (unit 8 um
higher). The extraction changed by under 1 fF a net (pa 14.9 to 14.1 fF, na 14.1 to 13.2,
pg 15.5 to 15.6, ng 12.2 to 13.0), so the wiring is mostly the stubs' and tracks'
capacitance to the rails and the substrate, not track to track. Not kept.

The wiring study (``make wiring``: the array testbench, trim code 3, on schematic arrays
with the extraction's rail, top-plate and enable loads, whose units carry the given inner
wiring as capacitance to vss) measured what the wiring costs and what less of it would
give. The variant drawn takes the extracted figures above; compact takes 4 fF on pa, na
and ng, 5 fF on pg, 10 fF on the bottom plate and 1.5 fF on px, nx, cp and cn, which a
floorplan with each driver beside the device that it drives might reach. Figures at tt,
ss_cold, ss_hot and ff_cold:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (array testbench)
     - extracted arrays (CI run)
     - wiring study, drawn
     - wiring study, compact
   * - efficiency at code 31 (%)
     - 18.5, 16.5, 14.7, 20.1
     - 18.5, 16.7, 14.9, 18.8
     - 22.5, 21.1, 19.5, 22.7
   * - efficiency at code 62 (%)
     - 28.4, 23.5, 21.4, 30.3
     - 27.7, 22.9, 20.7, 28.2
     - 32.3, 28.7, 27.5, 32.7
   * - output power at code 62 (dBm)
     - 15.1, 12.7, 12.3, 16.6
     - 15.3, 12.7, 12.3, 16.4
     - 15.4, 13.3, 13.3, 16.5
   * - AM-PM, codes 3 to 62 (deg)
     - 15.2, 38.1, 30.4, 7.5
     - 16.4, 44.4, 36.3, 6.5
     - 11.4, 26.8, 23.8, 4.1

The first column comes from the array testbench of the CI run (trim code 3). The drawn
variant reproduces its power and efficiency within about 2 points and its AM-PM within
about 6 degrees, so capacitance to vss on the inner nets stands in for the wiring well
enough to size by. With the compact wiring the output power is met at every
corner, but the efficiency still misses at the slow corners, by 1.3 to 2.5 points at
code 62 and 0.9 to 2.5 points at code 31, and the AM-PM at ss_cold is still 26.8
degrees. A compact unit alone therefore does not close these rows: the drive rails (about
0.35 pF each) and the compensation must be weighed again with it.

The fix is a unit floorplan with each inverter's PMOS and NMOS stacked and next to the
device that it drives, rather than one row of seven PMOS devices beside nine NMOS devices,
where every inner net crosses from one group to the other; and the compensation
capacitors' switches under their capacitors. It is drawn as attempt 13 below.

Non-overlap at 85 C and the high supply
---------------------------------------

The crossed corners (Crossed corners, "What failed") found the shortest non-overlap at ff,
1.98 V and 85 C with high-value passives: 9.0 ps on the falling output edge against at least
10 ps, where the sign-off corner ff_cold (-40 C) gives 17.4 ps. The non-overlap follows gate
delays, and the window between the NMOS threshold and vdd less the PMOS threshold narrows
as both thresholds fall with temperature. At the fast corner's own low-value passives the
same case gives 10.25 ps, which the row nonoverlap_min_hot now holds in the sign-off. A
longer delayed copy in the LO buffer would lengthen the non-overlap at ss_cold too, where
nonoverlap_max already misses (77.2 ps against 60), so the case is not mended yet; the
non-overlap needs a spread over the corners of less than the present factor of eight
(9.0 to 77.2 ps), which a delay that tracks the thresholds rather than the gate delays would
give. These non-overlap figures come from the unit testbench on the schematic unit. The
drawn unit's threshold non-overlap is not measured: the array testbench only gives the gate
midpoints of extracted unit 30, 13.3 ps apart on the rising edge at ff_cold in the CI run,
so the 0.25 ps margin of nonoverlap_min_hot is not shown on the drawn unit, and the item
stands in the list of open items.

Unit drawn in columns
---------------------

Attempt 13. The unit is drawn again in nine columns a side, each with its PMOS device above
its NMOS device in the order of the signal path, so that every gate sits next to the stage
that drives it, sources drop straight onto their rails, and the unit and compensation
capacitors lie over the devices (Main array layout, "Unit cell"). The unit shrank from
53.56 by 42.22 um to 28.20 by 35.50 um and the array from 79938 to 38318 um2. The
capacitance extraction (``signoff run signoff/foudra_main_array.toml``, extracted layout,
unit 30) gives each side 6.0 fF on pa, 5.9 on na, 9.1 on pg, 8.5 on ng, 16.7 on the bottom
plate, 3.6 and 3.9 on px and nx and 2.7 and 3.7 on cp and cn, about 60 fF against 99 fF
before. The
drive rails fell less, from 333 to 366 fF to 299 to 342 fF, though their met2 is now about
1.1 mm long against 1.7 mm before.

The array testbench (``signoff sim signoff/foudra.toml array`` at the four corners, both
arrays extracted, trim code 3) gave the first row below. The threshold non-overlap of
unit 30 (side p, thresholds of the unit testbench, read from the saved gates) then showed
that the drawn unit's NMOS gate path is the slower one: 4.1 to 7.5 ps on the rising output
edge at ff_cold and up to 139 ps on the falling edge at ss_hot. The LO buffer's NMOS rail
chain still began with the weak 0.52/1.05 inverter that had made up for a slower PMOS path
on the schematic unit. Attempt 14 moved that weak inverter to the PMOS chain, and attempt
15 gave both chains a 1/2 first inverter.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Attempt (array testbench)
     - output power at code 62 (dBm)
     - efficiency at code 62 (%)
     - efficiency at code 31 (%)
     - AM-PM, codes 3 to 62 (deg)
   * - 13: unit in columns
     - 15.20, 12.85, 12.81, 16.55
     - 30.5, 25.7, 24.8, 32.3
     - 20.5, 18.4, 17.0, 21.9
     - 17.3, 33.5, 29.1, 10.2
   * - 14: weak first inverter in the PMOS rail chain
     - 15.16, 12.20, 12.58, 16.50
     - 30.3, 22.8, 23.6, 32.1
     - 20.6, 17.0, 16.7, 21.8
     - 20.5, 40.9, 33.1, 12.9
   * - 15: 1/2 first inverter in both rail chains (kept)
     - 15.21, 12.34, 12.73, 16.57
     - 30.7, 23.7, 24.6, 32.4
     - 20.7, 17.6, 17.2, 22.0
     - 17.3, 33.7, 28.4, 10.7

Figures are at tt, ss_cold, ss_hot and ff_cold. Before attempt 13, a copy of the array
testbench with the LO path (LO gates, delay lines and LO buffers) on a supply of its own
was run at ss_hot on the single-row unit: at code 0 the arrays took 5.5 mW and the LO path
7.2 mW, at code 31 25.3 and 7.7 mW for 4.9 mW of output, and at code 62 63.1 and 15.5 mW
for 16.8 mW. The LO path alone is thus about a quarter of the supply at code 31, where the
row efficiency_backoff allows 22 mW in all for that output. This split was not repeated on
the unit drawn in columns.

The non-overlap of unit 30 (side p, the same reading) was, on the rising and the falling
output edge over the four codes:

=========  ==========================  ==========================  ==========================
Corner     Attempt 13                  Attempt 14                  Attempt 15
=========  ==========================  ==========================  ==========================
tt         9.3 to 14.9, 81 to 92 ps    90 to 98, 14 to 22 ps       50 to 55, 48 to 57 ps
ss_cold    17 to 25, 112 to 130 ps     151 to 159, 21 to 37 ps     84 to 94, 67 to 81 ps
ss_hot     34 to 42, 126 to 139 ps     141 to 149, 22 to 34 ps     85 to 95, 74 to 87 ps
ff_cold    4.1 to 7.5, 53 to 58 ps     77 to 81, 10 to 15 ps       40 to 43, 31 to 36 ps
=========  ==========================  ==========================  ==========================

Against the array testbench of the single-row unit (Both arrays take the drawn cell), the
column floorplan raised the efficiency at code 31 by 1.8 to 2.3 points and at code 62 by
2.0 to 3.5 points, and the AM-PM at ss_cold fell from 40.3 to 33.5 degrees. Attempt 15
is kept, although its output power at ss_cold is 0.5 dB below attempt 13's, because
attempt 13 left the switches of the drawn unit with 4 ps of non-overlap at ff_cold, which
85 C would close. Attempt 14 overshot the other way. The rows pout, efficiency_full,
efficiency_backoff and ampm still miss at the slow corners, and nonoverlap_max misses at
both slow corners.

Non-overlap of the drawn unit
-----------------------------

The unit testbench now drives the drawn array (extracted, every unit on) and reads the
threshold non-overlap on both sides of unit 30, where it read the schematic unit before.
With attempt 15 (``signoff sim signoff/foudra.toml unit`` at the four corners) it gives,
on the rising and the falling output edge of sides p and m:

=========  ==================  ==================
Corner     Rising, p and m     Falling, p and m
=========  ==================  ==================
tt         31.4, 40.8 ps       27.9, 11.5 ps
ss_cold    97.6, 120.1 ps      92.9, 58.3 ps
ss_hot     56.5, 70.5 ps       50.2, 27.6 ps
ff_cold    25.5, 32.1 ps       15.7, 4.4 ps
ff, 85 C   6.0, 14.9 ps        -1.3, -12.4 ps
=========  ==================  ==================

Side m's falling edge is 11 to 35 ps shorter than side p's, so nonoverlap_min (4.4 ps at
ff_cold) and nonoverlap_min_hot (-12.4 ps) now miss, and nonoverlap_max misses at
ss_cold (120.1 ps) as before. The drawn sides differ in their rails: side m's drive rails
carry 299 and 310 fF and side p's 322 and 342 fF, and each side's lanes reach its own pair.
The array testbench reads longer non-overlap on side p of the same unit at ff_cold (42.1
and 32.9 ps at code 31, from its saved gates) than the unit testbench (25.5 and 15.7 ps):
the NMOS gate crosses its threshold within 2.5 ps of the same time in both, while the PMOS
gate falls 19.5 ps earlier and rises 16.7 ps later in the unit testbench. Giving each
enable bus its own 1 kohm in the unit testbench changed its figures by under 1.5 ps, and
driving its LO buffer through the LO gate and the delay line as in the core by under 1 ps,
so neither explains the difference, which stays open. The spread of the non-overlap over the
corners is the one that Falling-edge non-overlap still long at ss_cold describes, and a
dead time that follows gate delays cannot hold 10 ps at ff and 85 C and 60 ps at ss_cold
on this unit.

INL under mismatch after the column floorplan
---------------------------------------------

With the unit drawn in columns and both rail chains evened (trim code 5), the CI run gave a
nominal INL of 0.95 LSB at tt and 0.92 to 1.00 LSB over the six mismatch samples, so sample
2 misses the row inl by 0.0035 LSB. The single-row unit had given 0.74 nominal and 0.64 to
0.79 over the same samples. In the nominal run at tt of the CI run of d9a3be3, which gave
the same figures, the peaking half rises 0.0284 V a code (codes 31 to 62) against the main
half's 0.0301 V (codes 2 to 31), so the curve bows above the line through code 62 by up to
0.95 LSB at codes 28 and 31, and a sample's mismatch adds the rest. No attempt has aimed at
this row yet, so it is not claimed out of reach, and it stands in the list of open items.

Trim search cannot separate codes 4 and 5
-----------------------------------------

``make trim`` on the present circuit found steps of -0.098, +0.046 and +0.339 degree at trim
codes 4, 5 and 6 and recorded code 5. The CI search, which runs only those three codes in a
transient of its own, found +0.007, +0.109 and +0.135 degree, so it took code 4 as the best
and trim_recorded missed. The same code's step moved by up to 0.2 degree with its place in
the transient, against 0.07 degree in an earlier pair of searches, and by more than the step
changes from one code to the next near the best code.

Two causes were found in the bench itself. A static run of the whole circuit (both arrays
extracted, tt) at code 31 with the baseband clock running, its output phase read cycle by
cycle, showed that each clock edge moved the phase of its LO cycle by about 0.1 degree, and
that over one baseband period in the middle of the run the pattern turned over and lifted a
4-cycle window by 0.065 degree. The same run with the clock stopped after its one
registering edge moved by under 0.0002 degree a cycle from cycle 11 on. Beside that, the
trim bench wrote its own ngspice start-up file, which left out the ``ngbehavior=hsa`` of
signoff's, so the trim deck read the kit in another compatibility mode than the whole
testbench. It held 3.8 GB against the whole testbench's 2.9 GB, and its steps were not
those of the circuit that the whole testbench simulates.

The trim bench now takes each code from steady state, in a transient of its own: reset,
one baseband clock edge that registers a constant ACW, and 19 LO cycles, of which the last
two 4-cycle windows are read. Code 31 runs once, at trim code 4, because the peaking path
is stopped there, and code 35 runs once for each searched trim code. Each run starts from
its own operating point, and the bench takes signoff's start-up file. With time steps of
at most 20 ps, as in the whole testbench, ``make trim`` and a CI search (trim codes 4, 5
and 6) on 2026-12-21 read the same steps, and their four common runs wrote the same data,
bit for bit, although three of them stood at other places in the session. The full search
chose code 4, with a step of -0.023 degree against +0.174 for code 5.

That choice was not the circuit's. The table gives the steps and the phase of code 31 as
the largest time step shrank (whole circuit, both arrays extracted, tt). The 20 ps column
comes from that full search, the 10 and 5 ps columns from static runs made one at a time.

========================  ===========  ===========  ===========
Largest time step          20 ps        10 ps        5 ps
========================  ===========  ===========  ===========
Step at trim code 3        -0.192       -0.299       -0.302
Step at trim code 4        -0.023       -0.084       -0.088
Step at trim code 5        +0.174       +0.082       +0.075
Phase of code 31           102.89       104.27       104.70
========================  ===========  ===========  ===========

The output phase moved by 1.38 degrees from 20 to 10 ps and by 0.43 from 10 to 5 ps, about
as the square of the step, which is how the trapezoidal rule warps the frequency of a
resonant network. The step between two codes moved by up to 0.11 degree from 20 to 5 ps,
far more than the sizes of the steps at codes 4 and 5 differ by. The static runs now take
steps of at most 5 ps, which move a step by under 0.01 degree against 10 ps. ``make trim``
with them (four ngspice sessions at once, 22 minutes) recorded code 5, with steps of -0.088
and +0.075 degree at codes 4 and 5, and the runs' last two windows differed by at most
0.00024 degree (row trim_settling, at most 0.02). The sweep of the trim bench and the whole
testbench keep 20 ps steps, so their output phases carry the same shift. How much of it
differs from code to code, and so enters the AM-PM rows, was not measured.

Model characterisation read one unit 40 % large
-----------------------------------------------

The model takes each enable segment's share of an array side from an AC run at 900 MHz of
the drawn array alone (extracted, tt): the switches held by static rails with the PMOS
switches on, 1 V of AC on vdd, and the current into the shorted top plates with one
segment enabled. The one-unit segment read 6.1e-4 S of susceptance against 4.4e-4 for a
31st of every segment enabled, and the nine segments summed to 10 % more than all of them
enabled at once. The cause is the AC on vdd itself: it also moves the gates of the idle
units' NMOS switches, which the enable gates hold at vdd, and those couple into the bottom
plates and the top plate. In operation vdd is quiet, so the coupling is an error of the
measurement and not of the array. The characterisation now also runs with no segment
enabled, and each segment's run loses that coupling in proportion to its idle units. The
segment shares then lie within 0.12 % of their unit counts at every corner, and the model's
static INL over codes 0 to 62 reads 0.25 to 0.61 LSB (model_blocks testbench at the four
corners, signoff sim, 2026-12-21, and the same in the CI run of 76c40d0).

The first model also read nothing from its parameter file: Icarus compiles a ``case`` on a
``string`` and compares nothing, so every network entry stayed at zero and the solve met a
singular matrix. The reader now compares the keys with ``==``, and an unknown key stops the
model.

EVM sweep window too short at ss_cold
-------------------------------------

The EVM testbench first swept its 16 codes with 6 LO cycles a code, dropping 4 and
measuring 2, because in the whole testbench at ss_cold the phase of code 8 lay 0.19 degree
from settled in the fifth cycle after its code change. In the CI run of 1879520 its table
at ss_cold read code 8 0.093 dB and 0.71 degree away from the whole testbench of the same
run, and code 2 0.11 dB and 0.46 degree, more than the table's need of about 0.05 dB and
0.5 degree. Its window was both earlier and in shorter codes than the whole testbench's,
and which of the two made the difference was not measured. The sweep now takes 7 cycles a
code, drops 5 as
the whole testbench does and measures 2. At ss_cold it then read code 8 within 0.003 dB and
0.27 degree of the whole testbench and every code within 0.009 dB and 0.32 degree (evm
testbench alone, 2026-12-21), and the EVM read -38.29 dB against -38.38 before. In the CI
run of 76c40d0 every code of the EVM table lay within 0.009 dB and 0.11, 0.32, 0.11 and
0.17 degree of the whole testbench of the same run at tt, ss_cold, ss_hot and ff_cold.

Switch drive rebuilt: break-before-make through stacked gates
-------------------------------------------------------------

The rebuilt unit (architecture, Switch drive) first took its non-overlap from the opposite
switch gate through a static NOR2 (kp from d and gn) and NAND2 (kn from d and gp), each
followed by an inverter at a fan-out of about 4 into its switch gate, with one drive rail a
side. On the schematic array with 150 fF rails and a stand-in rail driver the non-overlap
read 67 to 110 ps at tt, 127 to 191 ps at ss_cold and 35 to 72 ps at ff_cold at 85 C, and
the switching capacitance 80.6 fF a unit side at tt. At ss_cold the NMOS threshold (0.70 V)
and vdd less the PMOS threshold (0.71 V) nearly coincide, so the NOR's PMOS stack cannot
start until gn has crossed the very threshold the measurement starts from, and the whole
rise of kp through two series PMOS and the fall of gp lie inside the window. Wider stacks
(attempts a5 and a6) gave 24 to 146 ps at 101 to 110 fF. Drawn (extraction at the
interface's widths), the array testbench at tt read dead times of 207 and 139 ps at the
plate, an AM-PM of 30.6 degrees over codes 3, 17, 31 and 62, 13.85 dBm at code 62 and 22.0
and 28.9 % at codes 31 and 62 (signoff sim, 2026-12-22). Low-threshold PMOS in the stacks
(whose models start at L = 0.35 um) moved ss_cold only from 191 to 172 ps. Not kept.

Fix: ratioed sensing gates. kp is pulled up by the d-gated PMOS alone and held low by an
NMOS on gn, and kn is pulled down by the d-gated NMOS alone and held high by a PMOS on gp,
so each gate fights only until the opposite switch gate crosses its own device's threshold
and then switches at once. In steady state they equal the NOR and NAND, and no static state
holds a fight. On the schematic the non-overlap read 10.3 to 59.7 ps over the five corners
(18 sizings recorded), at 102.8 fF a unit side.

Enable gate loaded its rail by the enable
------------------------------------------

The enable NAND2 first had its rail device at the output and its en device at vss. With
en low the rail device's source floats, so each rail carried 26 to 28 fF more with every
enable high than with every enable low, and the lo_buffer testbench read an
enable_delay_change of 2.6 to 2.9 ps (tt and ss_cold, signoff sim, 2026-12-22) against at
most 2. The en device now sits at the output and the rail device at vss, whose source stays
at vss whatever en is: 0.20 to 0.27 ps at the four corners.

Drawn ratioed unit over its capacitance budget
----------------------------------------------

The ratioed unit drawn compact (devices under the capacitor, rails on met5, 135 to 140 fF a
rail) carries about 51 fF a side of wiring on its switching nets (d 7.2, kp 6.7, kn 7.2, gp
7.4, gn 6.0, bot 10.1 and 4.4 fF to the top plate), against 31 fF in the plan's compact
estimate; a second drawing round that moved the bottom plate onto a met3 bar clear of the
vdd rail saved 2.5 fF a side and no more (Main array layout). The drive testbench then read
166.6 to 169.3 fF a unit side at the four corners with every enable high, against a budget
of 90 fF at tt, and switch-gate edges of 88 to 148 ps against 110 ps (signoff sim,
2026-12-22). By hand about 30 to 36 fF of it is the crowbar of the two fights, each lasting
two stage delays from d's edge until the opposite gate crosses its threshold. The array
testbench read (drawn arrays, trim code 5 of the former drive):

=========  ==========  ==========  ===========  ===============  ==========
Corner     eff31 %     eff62 %     pout62 dBm   AM-PM main deg   AM-PM deg
=========  ==========  ==========  ===========  ===============  ==========
tt         19.9        29.6        15.36        1.84             7.90
ss_cold    16.1        21.6        12.29        6.09             18.04
ss_hot     16.4        23.9        13.02        3.76             15.57
ff_cold    21.3        31.5        16.76        1.76             3.18
=========  ==========  ==========  ===========  ===============  ==========

Attempt: weaker fights and smaller drivers, judged with the extraction's wiring added to
the schematic (17 sizings and four other arrangements recorded). The best, 130.6 fF a unit
side modelled, stretched the non-overlap to 160 ps at ss_cold and the gate edges to 166 ps
at ss_hot. Drawn, it read 121 to 133 fF, but at ss_cold 14.4 % at code 62 and 8.8 dBm,
because the weak chain barely switched there, and at tt one code's plate never rose in the
array testbench's window. Stacks with the holding device dropped (a node left floating for
the transition) kept at least 38 ps at ff_cold at 85 C, but reached 180 to 259 ps at
ss_cold at the same capacitance. Not kept: the stronger ratioed unit stays.

Attempt: a lighter LO buffer taper (32/13, 8/3.2, 2/0.8 against 64/26, 15/6, 3/1.2) cut
the buffer from 2.93 to 2.55 mW at tt but slowed the rails to 107 ps, which lengthens the
fights in every unit. Not kept.

What stands: the wiring and the devices that a fan-out-4 chain into it needs already make
about 87 fF a unit side before any logic or crowbar, so the 90 fF budget is out of reach
with this floorplan and these switches, and the efficiency rows miss at the slow corners.
The rows drive_capacitance, gate_transition and switching_frequency stand in
signoff/pending with these figures.

Phase compensation corner scaling
---------------------------------

Taking the compensation out of the array testbench's main-half phases by hand, the slope
that flattens codes 3, 17 and 31 best is 1.04, 2.56, 2.16 and 0.46 ps a code at tt,
ss_cold, ss_hot and ff_cold, and the block's inverter into switched MIM gives 1.16, 2.07,
1.97 and 0.67. Stacked and long-channel input stages, diode-loaded stages and pass-device
gate drives were tried on the phase_comp testbench (signoff sim, 2026-12-22): a two-stage
cascade with threshold-dropped NMOS drive matched all four slopes within 4 % but needed
about 1 mW against 0.5 mW, and a single node with that drive fixed only the rising edge
and broke the duty cycle. Not kept: the plain inverter stays, and the main-half AM-PM at
ss_cold stays over its 4 degree budget.

Phase compensation loaded the delay line
----------------------------------------

The compensation's 6/15 input inverter loaded the delay line's output stage (4.5/1.6 at
L = 0.3 um) five times harder than the LO buffer's input had, and the delay_line
testbench read 326 ps at code 0 at ss_cold, an LSB of 12.4 ps and a duty cycle of 44.4 %
(signoff sim, 2026-12-22). Two small inverters (1.3/3, then 3/6.2) now take the delay
line's edge into the 6/15 driver: 242 ps, an LSB of 7.65 ps at tt and duty 48.9 to 51.6 %.
Their first widths (1.5/3 and 3/7) left the compensation's duty change at 2.35 % at
ss_cold, code 31; trimming them to equal rise and fall delay gave -0.50 to +0.71 %.

Decoder co-simulation in Icarus
-------------------------------

The whole testbench first ran the decoder's gate netlist in Icarus under d_cosim. Icarus
cannot step back when ngspice rejects a time step after a digital event, and every clock
edge printed a time-reversal error, which signoff reads as a failed run (whole testbench
at tt, 2026-12-22). The gate netlist is now compiled by Verilator (vlnggen), which holds no
time of its own, and d_cosim gives each output 150 ps.

Trim search with the decoder in co-simulation
---------------------------------------------

The trim search ran several static transients in one ngspice session, each from its own
operating point. With the decoder in co-simulation only the first transient of each session
ran: in the later ones the output stayed under 1 mV, every trim code read the same phase
(-163.6 degrees at code 35) and the search stopped with "output does not rise from code 31
to 35" (make trim, 2026-12-22). A deck of the decoder alone ran two transients correctly, so
the cause within the whole deck was not found. Each static run now takes an ngspice session
of its own, the sweep first, with as many at once as the bench is told.

Whole circuit at another truncation tolerance
---------------------------------------------

The model's phase followed the block runs it is fitted from, but the whole-circuit sweep
read 1.4 to 2.4 degrees more at every code (row model_phase, 2.18 degrees at tt and 2.38
at ff_cold in the CI run of 87dadb9). The whole-circuit decks hold the decoder's XSPICE
devices, and for them ngspice lowers its truncation tolerance trtol from 7 to 1 for the
whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in every whole, model sweep,
evm sweep and trim log), while the block runs, without the decoder, ran at 7. With the
sweep set back to 7 (``set xtrtol=7``) and 20 ps steps as before, the whole testbench at tt
read every code's phase 1.35 to 2.48 degrees lower, and model_phase 0.42 degree (signoff
sim, 2026-12-23).

The same change moved the AM-PM: 5.70 degrees at tt and 16.93 at ss_cold, against 4.91 and
15.80 at trtol 1. The array testbench at tt, run at both tolerances and three step limits,
showed which is nearer the converged figure (signoff sim, 2026-12-23, both arrays
extracted; array_ampm_main and array_ampm):

.. list-table::
   :header-rows: 1

   * - trtol, largest step
     - array_ampm_main
     - array_ampm
     - array_eff62
   * - 7, 20 ps
     - 3.55 deg
     - 5.22 deg
     - 29.71 %
   * - 1, 20 ps
     - 2.78
     - 4.94
     - 29.77
   * - 7, 10 ps (the bench as committed)
     - 2.70
     - 4.79
     - 29.76
   * - 7, 5 ps
     - 2.66
     - 4.74
     - 29.78
   * - 1, 5 ps
     - 2.67
     - 4.75
     - 29.78

At 20 ps trtol 7 leaves 0.9 degree of error in the main half's AM-PM and trtol 1 0.1; at
10 ps trtol 7 leaves 0.03. Every deck that holds the decoder now sets ``xtrtol=7``, and the
whole testbench, the model's block runs and its sweep, the evm sweep and the trim sweep take
steps of at most 10 ps (the trim's static runs keep 5 ps). The whole testbench then read an
AM-PM of 4.79 degrees at tt and 15.76 at ss_cold, and the model bench a model_phase of 0.12
degree at tt and 0.11 at ff_cold (signoff sim, 2026-12-23). Beside five other runs a whole
run at tt took 33.6 minutes at trtol 1 and 17.8 at trtol 7 with 20 ps steps, and beside
three or four others 22.5 at trtol 7 with 10 ps steps, with about as many accepted time points
(17,895 against 17,079) as at trtol 1. Where the rest of trtol 1's time went (rejected
steps or Newton iterations) was not read.
