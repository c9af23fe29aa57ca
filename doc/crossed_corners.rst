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
delay_line, phase_comp, lo_buffer, unit, drive, lo_gate and array, and copies of their rows
that hold at every corner. Two rows need a note:

- delay_line_lsb binds at tt alone in the sign-off, where the trim code is found, so here it
  is printed and gates nothing.
- The crossing slow_cold has the same settings as the sign-off corner ss_cold. It is kept
  so that the table reads as one set.

Results
-------

The run below used the rebuilt switch drive: one drive rail a side from the LO buffer, the
unit's ratioed sensing gates, which take the non-overlap from the opposite switch gate, the
phase compensation block ahead of each LO buffer, the peaking LO gate, the recorded trim
code, and in the unit, drive and array testbenches the drawn array, from its extraction.
The pass (``make -j2 crossed``) took 11 minutes of wall time on this machine, beside a trim
search.

.. crossed-table-begin

.. This table is written by scripts/crossed_table.py. Edit the text around it.

The table below comes from ``make crossed``, run on 2026-12-22 (UTC) on the schematic netlists of the blocks, and on the extracted layout of foudra_main_array (capacitance only) in every bench that holds it.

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
     - 241.1, met
     - 175.1, met
     - 241.1, met
     - 232, met
     - 126.4, met
     - 133.9, met
   * - delay_line_monotonic (delay_line.lsb_min_ps)
     - at least 1 ps
     - 3.793, met
     - 3.753, met
     - 3.793, met
     - 4.726, met
     - 2.401, met
     - 2.921, met
   * - delay_line_lsb (delay_line.lsb_max_ps)
     - at most 8 ps
     - 11.7, missed (printed only)
     - 7.772, met (printed only)
     - 11.7, missed (printed only)
     - 9.787, missed (printed only)
     - 7.003, met (printed only)
     - 6.571, met (printed only)
   * - delay_line_duty_low (delay_line.duty_min_pct)
     - at least 48 %
     - 49.9, met
     - 49.86, met
     - 49.9, met
     - 48.82, met
     - 50.59, met
     - 50.47, met
   * - delay_line_duty_high (delay_line.duty_max_pct)
     - at most 52 %
     - 51.54, met
     - 49.89, met
     - 51.54, met
     - 49.37, met
     - 50.98, met
     - 50.59, met
   * - delay_line_swing (delay_line.swing_pct)
     - at least 90 %
     - 99.91, met
     - 99.97, met
     - 99.91, met
     - 99.82, met
     - 100, met
     - 99.99, met
   * - antiphase_skew (lo_buffer.antiphase_skew_ps)
     - at most 5 ps
     - 2.072, met
     - 2.794, met
     - 2.072, met
     - 3.281, met
     - 0.152, met
     - 2.476, met
   * - enable_delay_change (lo_buffer.enable_delay_change_ps)
     - at most 2 ps
     - 0.257, met
     - 0.179, met
     - 0.257, met
     - 0.216, met
     - 0.267, met
     - 0.077, met
   * - nonoverlap_min (unit.nonoverlap_min_ps)
     - at least 10 ps
     - 78.81, met
     - 17.85, met
     - 79.45, met
     - 23.06, met
     - 24.57, met
     - 2.696, **missed**
   * - nonoverlap_max (unit.nonoverlap_max_ps)
     - at most 60 ps
     - 110.2, **missed**
     - 51.56, met
     - 107.6, **missed**
     - 97.8, **missed**
     - 40.91, met
     - 33.79, met
   * - switch_resistance (unit.ron_side_ohm)
     - at most 10 ohm
     - 9.14, met
     - 7.644, met
     - 9.14, met
     - 9.157, met
     - 6.206, met
     - 6.518, met
   * - array_ampm_main (array.array_ampm_main_deg)
     - at most 4 deg
     - 9.995, **missed**
     - 1.723, met
     - 8.848, **missed**
     - 6.355, **missed**
     - 1.399, met
     - 0.7073, met
   * - array_ampm (array.array_ampm_pp_deg)
     - at most 8 deg
     - 22.76, **missed**
     - 7.142, met
     - 16.94, **missed**
     - 14.52, **missed**
     - 7.413, met
     - 5.882, met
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
     - -0.2953, met
     - 0.383, met
     - -0.5203, met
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
     - 66.88, met
     - 32.86, met
     - 722.2, met
   * - lo_gate_stopped_level (lo_gate.lo_gate_stopped_level_mv)
     - at most 50 mV
     - 2.677, met
     - 3.899, met
     - 2.677, met
     - 3.279, met
     - 2.589, met
     - 4.774, met
   * - phase_comp_monotonic (phase_comp.step_min_ps)
     - at least 0 ps
     - 5.722, met
     - 2.435, met
     - 3.291, met
     - 3.154, met
     - 2.904, met
     - 3.3, met
   * - phase_comp_duty_0 (phase_comp.duty_change_code0_pct)
     - -1 to 1 %
     - -0.4567, met
     - 0.0459, met
     - -0.4691, met
     - -0.5111, met
     - 0.3151, met
     - 0.04743, met
   * - phase_comp_duty_31 (phase_comp.duty_change_code31_pct)
     - -1 to 1 %
     - 0.7119, met
     - 0.07416, met
     - 0.0927, met
     - -0.5545, met
     - 0.4486, met
     - -0.1545, met
   * - gate_transition (drive.gate_transition_ps)
     - at most 110 ps
     - 148.1, **missed**
     - 119.6, **missed**
     - 148, **missed**
     - 146.3, **missed**
     - 88.28, met
     - 96.2, met

.. crossed-table-end

What failed
-----------

Six rows of the project's own missed at one or more crossings. Every one of them misses at
a sign-off corner too and stands in the list of open items with its reason.

nonoverlap_min misses at ff_rchigh_hot alone, with 2.7 ps against at least 10 ps, as the
row nonoverlap_min_hot does at ff_cold and 85 C (3.3 ps). The other fast crossings read
17.9 ps (fast_hot_lowvdd) and 24.6 ps (ff_rchigh_cold).

nonoverlap_max misses at slow_cold (110.2 ps), ss_rclow_cold (107.6 ps) and ss_rclow_hot
(97.8 ps) against at most 60 ps, as at the sign-off corners ss_cold and ss_hot.

gate_transition misses at the three slow crossings (146 to 148 ps) and at fast_hot_lowvdd
(119.6 ps) against at most 110 ps: the fights of the sensing gates slow the switch gates
(Design failures, "Drawn ratioed unit over its capacitance budget").

array_ampm_main and array_ampm miss at the three slow crossings, from 6.4 and 14.5 degrees
at ss_rclow_hot to 10.0 and 22.8 degrees at slow_cold, and are met at the fast ones.

The printed row delay_line_lsb reaches 11.7 ps at ss and -40 C with either set of passives,
and 9.8 ps at ss_rclow_hot, against its limit of 8 ps at tt. The step of the starved delay
line follows the transistors and not the passives.

Every other row is met at every crossing: the LO buffer's antiphase skew and enable delay
change, the phase compensation's rows, the nine LO gate rows, and the output network, whose
efficiency stays within 72.7 to 72.8 % and whose detuning moves with the capacitors alone.

What was not run
----------------

The whole circuit, the trim search and the mismatch samples are not run at the crossings.
The LO buffer testbench loads its buffers with the schematic array (``foudra_array``, wire
loads estimated from the extraction), not with the drawn one.
