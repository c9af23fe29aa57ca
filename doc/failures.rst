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
