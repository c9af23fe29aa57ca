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

Run ``make crossed`` from the project root; ``make -j3 crossed`` runs three crossings at
once. It builds the netlists, the decoder and the layout, runs ``signoff sim
crossed/foudra_crossed.toml`` once for each crossing with two benches at a time, keeps each
crossing's output, log and exit status under ``build/crossed/``, and then writes the table
of the next section into this document with ``scripts/crossed_table.py``. The pass below
(``make -j3 crossed``) took 18 minutes of wall time on this machine, with at most 2.2 GB in
one simulation (the array testbench with both arrays extracted). The target exits non-zero
when any crossing misses a row or fails to run, after the table is written.

The configuration ``crossed/foudra_crossed.toml`` holds the crossings, the benches network,
delay_line, lo_buffer, unit, lo_gate and array, and copies of their rows. Two rows need a note:

- delay_line_lsb binds at tt alone in the sign-off, where the trim code is found, so here it
  is printed and gates nothing.
- The crossing slow_cold has the same settings as the sign-off corner ss_cold. It is kept
  so that the table reads as one set.

Results
-------

The run below used the present design: the unit drawn in columns, the LO buffer whose
non-overlap follows gate delays with a 1/2 first inverter in both rail chains, the
compensation capacitors in every unit, the peaking LO gate, the recorded trim code 5, and
in the unit and array testbenches the drawn array, from its extraction. The pass
(``make -j3 crossed``) took 14 minutes of wall time on this machine, the first 6 of them
beside a trim search, and holds the row rail_dead_time.

.. crossed-table-begin

.. This table is written by scripts/crossed_table.py. Edit the text around it.

The table below comes from ``make crossed``, run on 2026-12-21 (UTC) on the schematic netlists of the blocks, and on the extracted layout of foudra_main_array (capacitance only) in every bench that holds it.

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
     - 176.3, met
     - 242.4, met
     - 233.2, met
     - 127.3, met
     - 134.9, met
   * - delay_line_monotonic (delay_line.lsb_min_ps)
     - at least 1 ps
     - 3.779, met
     - 3.743, met
     - 3.779, met
     - 4.745, met
     - 2.397, met
     - 2.926, met
   * - delay_line_lsb (delay_line.lsb_max_ps)
     - at most 8 ps
     - 11.73, missed (printed only)
     - 7.798, met (printed only)
     - 11.73, missed (printed only)
     - 9.76, missed (printed only)
     - 7.037, met (printed only)
     - 6.554, met (printed only)
   * - delay_line_duty_low (delay_line.duty_min_pct)
     - at least 48 %
     - 49.88, met
     - 49.86, met
     - 49.88, met
     - 48.84, met
     - 50.58, met
     - 50.48, met
   * - delay_line_duty_high (delay_line.duty_max_pct)
     - at most 52 %
     - 51.54, met
     - 49.91, met
     - 51.54, met
     - 49.37, met
     - 50.99, met
     - 50.59, met
   * - delay_line_swing (delay_line.swing_pct)
     - at least 90 %
     - 99.85, met
     - 99.95, met
     - 99.85, met
     - 99.78, met
     - 100, met
     - 99.99, met
   * - antiphase_skew (lo_buffer.antiphase_skew_ps)
     - at most 5 ps
     - 7.742, **missed**
     - 4.805, met
     - 7.741, **missed**
     - 6.156, **missed**
     - 2.41, met
     - 3.902, met
   * - enable_delay_change (lo_buffer.enable_delay_change_ps)
     - at most 2 ps
     - 24.77, **missed**
     - 8.6, **missed**
     - 13.59, **missed**
     - 10.75, **missed**
     - 12.94, **missed**
     - 12.14, **missed**
   * - rail_dead_time (lo_buffer.rail_dead_min_ps)
     - at least 30 ps
     - 81.07, met
     - 54.26, met
     - 80.91, met
     - 73.25, met
     - 39.51, met
     - 40.04, met
   * - nonoverlap_min (unit.nonoverlap_min_ps)
     - at least 10 ps
     - 58.29, met
     - 4.327, **missed**
     - 58.87, met
     - 28.37, met
     - 3.999, **missed**
     - -12.87, **missed**
   * - nonoverlap_max (unit.nonoverlap_max_ps)
     - at most 60 ps
     - 120.1, **missed**
     - 35.37, met
     - 114.7, **missed**
     - 67.37, **missed**
     - 31.87, met
     - 14.68, met
   * - switch_resistance (unit.ron_side_ohm)
     - at most 10 ohm
     - 9.475, met
     - 7.86, met
     - 9.475, met
     - 9.463, met
     - 6.431, met
     - 6.719, met
   * - array_ampm_main (array.array_ampm_main_deg)
     - at most 4 deg
     - 26.18, **missed**
     - 12.29, **missed**
     - 19.82, **missed**
     - 16.9, **missed**
     - 10.75, **missed**
     - 10.15, **missed**
   * - array_ampm (array.array_ampm_pp_deg)
     - at most 8 deg
     - 35.91, **missed**
     - 16.74, **missed**
     - 25.82, **missed**
     - 22.69, **missed**
     - 15.65, **missed**
     - 14.63, **missed**
   * - lo_gate_pulse_min (lo_gate.lo_gate_pulse_min_pct)
     - at least 90 %
     - 99.23, met
     - 99.38, met
     - 99.23, met
     - 98.95, met
     - 99.54, met
     - 99.84, met
   * - lo_gate_runts (lo_gate.lo_gate_runts)
     - at most 0 edges
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - lo_gate_stray_pulses (lo_gate.lo_gate_stray_pulses)
     - at most 0 pulses
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - lo_gate_pulses (lo_gate.lo_gate_pulses_min)
     - at least 7 pulses
     - 7, met
     - 7, met
     - 7, met
     - 7, met
     - 7, met
     - 7, met
   * - lo_gate_duty_change (lo_gate.lo_gate_duty_change_pct)
     - -1 to 1 %
     - 0.383, met
     - -0.2954, met
     - 0.383, met
     - -0.5204, met
     - 0.2386, met
     - -0.04662, met
   * - lo_gate_delay (lo_gate.lo_gate_delay_ps)
     - at most 150 ps
     - 109.5, met
     - 81.63, met
     - 109.5, met
     - 107.4, met
     - 57.09, met
     - 62.43, met
   * - lo_gate_input_cap (lo_gate.lo_gate_input_cap_ff)
     - at most 30 fF
     - 16.96, met
     - 19.26, met
     - 16.96, met
     - 18.14, met
     - 18.94, met
     - 19.9, met
   * - lo_gate_stopped_current (lo_gate.lo_gate_stopped_current_na)
     - at most 1000 nA
     - 44.94, met
     - 363.6, met
     - 44.94, met
     - 66.85, met
     - 32.87, met
     - 722.2, met
   * - lo_gate_stopped_level (lo_gate.lo_gate_stopped_level_mv)
     - at most 50 mV
     - 2.677, met
     - 3.899, met
     - 2.677, met
     - 3.279, met
     - 2.589, met
     - 4.774, met

.. crossed-table-end

What failed
-----------

Six rows of the project's own missed at one or more crossings. Every one of them misses at
a sign-off corner too and stands in the list of open items with its reason.

nonoverlap_min misses at the three fast crossings: 4.3 ps at fast_hot_lowvdd, 4.0 ps at
ff_rchigh_cold and -12.9 ps at ff_rchigh_hot, against at least 10 ps. The unit testbench now
reads the drawn unit, whose side m falling edge is the short one, and it misses at the
sign-off corner ff_cold (4.4 ps) and in the row nonoverlap_min_hot (-12.4 ps at ff_cold and
85 C) as well (Design failures, "Non-overlap of the drawn unit"). The high-value passives at
85 C take a further 0.5 ps.

nonoverlap_max misses at slow_cold (120.1 ps), ss_rclow_cold (114.7 ps) and ss_rclow_hot
(67.4 ps) against at most 60 ps, as at the sign-off corners ss_cold and ss_hot.

antiphase_skew misses at the three slow crossings (7.7 ps at ss and -40 C with either set
of passives, 6.2 ps at ss_rclow_hot) and is met at the fast ones (2.4 to 4.8 ps), as at the
sign-off corners.

enable_delay_change misses at every crossing (8.6 to 24.8 ps against 2 ps): it measures the
compensation capacitors that every enabled unit switches onto its rails on purpose.

array_ampm_main and array_ampm miss at every crossing, from 10.2 and 14.6 degrees at
ff_rchigh_hot to 26.2 and 35.9 degrees at slow_cold, as at every sign-off corner. The
passives move the AM-PM: with low-value passives at ss it is lower (19.8 and 25.8 degrees
at ss_rclow_cold).

The printed row delay_line_lsb reaches 11.7 ps at ss and -40 C with either set of passives,
and 9.8 ps at ss_rclow_hot, against its limit of 8 ps at tt. The step of the starved delay
line follows the transistors and not the passives.

rail_dead_time is met at every crossing, with 39.5 ps at ff_rchigh_cold the shortest
against at least 30 ps. Every other row is met at every crossing, the nine LO gate rows
among them. The output
network's efficiency stays within 72.7 to 72.9 %, and its detuning moves with the
capacitors alone.

What was not run
----------------

The whole circuit, the trim search and the mismatch samples are not run at the crossings.
The LO buffer testbench loads its buffers with the schematic array (``foudra_array``, wire
loads estimated from the extraction), not with the drawn one.
