Crossed corners
===============

The four sign-off corners move process, supply, temperature and the passives together:
slow transistors with high-value resistors and capacitors at low supply, and fast
transistors with low-value passives at high supply. On silicon these can move apart. The
crossings below pull them apart within the ranges of the specification (1.62 to 1.98 V,
-40 to 85 C), so that a block whose timing rests on a ratio of two of them, such as a poly
resistor against a transistor, shows it. Each block's shortest testbench runs once at each
crossing, with the project's own rows of the sign-off and the same limits.

The crossings are not part of CI, and the four locked corners stay as they are.

Running the crossings
---------------------

Run ``make crossed`` from the project root. It builds the netlists and the decoder, runs
``signoff sim crossed/foudra_crossed.toml`` once for each crossing with two benches at a time,
keeps each crossing's output and log under ``build/crossed/``, and then writes the table of
the next section into this document with ``scripts/crossed_table.py``. A pass took 8 minutes
of wall time on a shared machine, with at most 1.5 GB in one simulation. The target exits
non-zero when any crossing misses a row or fails to run, after the table is written.

The configuration ``crossed/foudra_crossed.toml`` holds the crossings, the benches network,
delay_line, lo_buffer and unit, and copies of their rows. Two rows need a note:

- delay_line_lsb binds at tt alone in the sign-off, where the trim code is found, so here it
  is printed and gates nothing.
- The crossing slow_cold has the same settings as the sign-off corner ss_cold. It is kept
  so that the table reads as one set.

Results
-------

The run below used the first-cut design, with the leaf cells, the array and the output
network as they stand in the whole circuit at first cut. Every figure comes from the
schematic netlists with estimated wire loads, not from an extracted layout.

.. crossed-table-begin

.. This table is written by scripts/crossed_table.py. Edit the text around it.

The table below comes from ``make crossed``, run on 2026-12-20 (UTC) on the schematic netlists of the blocks, with no extracted layout.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 24 12 12 16 12

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Passives
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot_lowvdd
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_rclow_cold
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_rclow_hot
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_rchigh_cold
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_rchigh_hot
     - ff
     - 1.98 V
     - 85 C
     - high

.. list-table:: Rows at the crossings
   :header-rows: 1
   :widths: 30 14 14 14 14 14 14 14

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_lowvdd
     - ss_rclow_cold
     - ss_rclow_hot
     - ff_rchigh_cold
     - ff_rchigh_hot
   * - network_efficiency (network.eff62_pct)
     - at least 70 %
     - 72.81, met
     - 72.7, met
     - 72.66, met
     - 72.68, met
     - 72.83, met
     - 72.85, met
   * - network_detune (network.detune62_deg)
     - -25 to 25 deg
     - 8.359, met
     - -21.83, met
     - -21.86, met
     - -21.84, met
     - 8.377, met
     - 8.393, met
   * - delay_line_max (delay_line.delay_max_ps)
     - at most 300 ps
     - 242.4, met
     - 176.2, met
     - 242.4, met
     - 233.1, met
     - 127.3, met
     - 135, met
   * - delay_line_monotonic (delay_line.lsb_min_ps)
     - at least 1 ps
     - 3.779, met
     - 3.744, met
     - 3.779, met
     - 4.745, met
     - 2.399, met
     - 2.926, met
   * - delay_line_lsb (delay_line.lsb_max_ps)
     - at most 8 ps
     - 11.73, missed (printed only)
     - 7.799, met (printed only)
     - 11.73, missed (printed only)
     - 9.761, missed (printed only)
     - 7.037, met (printed only)
     - 6.556, met (printed only)
   * - delay_line_duty_low (delay_line.duty_min_pct)
     - at least 48 %
     - 49.9, met
     - 49.87, met
     - 49.9, met
     - 48.85, met
     - 50.58, met
     - 50.49, met
   * - delay_line_duty_high (delay_line.duty_max_pct)
     - at most 52 %
     - 51.56, met
     - 49.92, met
     - 51.56, met
     - 49.38, met
     - 51, met
     - 50.59, met
   * - delay_line_swing (delay_line.swing_pct)
     - at least 90 %
     - 99.88, met
     - 99.94, met
     - 99.88, met
     - 99.78, met
     - 100, met
     - 99.99, met
   * - antiphase_skew (lo_buffer.antiphase_skew_ps)
     - at most 5 ps
     - 14.27, **missed**
     - 6.007, **missed**
     - 14.27, **missed**
     - 10.62, **missed**
     - 5.864, **missed**
     - 4.06, met
   * - enable_delay_change (lo_buffer.enable_delay_change_ps)
     - at most 2 ps
     - 0.617, met
     - 0.032, met
     - 0.349, met
     - 0.1, met
     - 0.078, met
     - 0.154, met
   * - nonoverlap_min (unit.nonoverlap_min_ps)
     - at least 10 ps
     - 58.05, met
     - 8.52, **missed**
     - 42.74, met
     - 10.86, met
     - 30.36, met
     - 15.68, met
   * - nonoverlap_max (unit.nonoverlap_max_ps)
     - at most 60 ps
     - 70.2, **missed**
     - 22.72, met
     - 49.62, met
     - 18.74, met
     - 49.38, met
     - 34.95, met
   * - switch_resistance (unit.ron_side_ohm)
     - at most 10 ohm
     - 9.475, met
     - 7.86, met
     - 9.475, met
     - 9.463, met
     - 6.431, met
     - 6.719, met

.. crossed-table-end

What failed
-----------

Three rows missed at one or more crossings.

nonoverlap_min misses at fast_hot_lowvdd (ff, 1.62 V, 85 C, low-value passives) with
8.5 ps against at least 10 ps. Both sides miss on the falling output edge (8.5 and 8.7 ps),
while the rising edge keeps 21 to 23 ps. At the sign-off corner ff_cold the same row gave
17.6 ps (Foudra, section Results), so the shortest non-overlap is not at ff_cold. The dead
time follows the high-value poly resistor in the LO buffer's split outputs and shortens with
temperature: ss_rclow_hot (slow transistors, low-value passives, 85 C) keeps only 10.9 ps,
while ff_rchigh_hot (fast transistors, high-value passives, 85 C) keeps 15.7 ps. The
margin against shoot-through that the row sets is not held at this crossing. The non-overlap that is local to each totem
pole, which the architecture plans for AM-PM, would take the resistor out of this path, and
the crossing must be run again once it lands.

nonoverlap_max misses at slow_cold with 70.2 ps against at most 60 ps, as it does at the
sign-off corner ss_cold, whose settings are the same. With low-value passives at the same
process, supply and temperature (ss_rclow_cold) it gives 49.6 ps and is met, which again
points at the poly resistor.

antiphase_skew misses at five of the six crossings, from 5.9 ps (ff_rchigh_cold) to
14.3 ps (slow_cold and ss_rclow_cold), and is met only at ff_rchigh_hot (4.1 ps). It misses
at every sign-off corner too and stands in the list of open items. The skew does not move
with the passives at ss and -40 C (14.27 ps with high and with low values), so it is set by
the transistors of the phase split.

The printed row delay_line_lsb reaches 11.7 ps at ss and -40 C with either set of passives,
and 9.8 ps at ss_rclow_hot, against its limit of 8 ps at tt. The step of the starved delay
line follows the transistors and not the passives.

Every other row is met at every crossing. The output network's efficiency stays within
72.7 to 72.9 %, and its detuning moves with the capacitors alone (8.4 deg with high values,
-21.9 deg with low values).

What was not run
----------------

The pass above ran on the first-cut design. Since then the LO buffer's non-overlap follows
gate delays instead of the poly resistor, every unit carries the compensation capacitors,
and the peaking LO gate stands at the head of the peaking path. The crossings have not been
run on that design. The configuration now holds the array testbench (with the extracted
main array) and the LO gate's testbench with their rows, and ``make crossed`` runs them
too. The whole circuit, the trim search and the mismatch samples are not run at the
crossings.
