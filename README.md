# Foudra

Foudra is a 900 MHz voltage-mode Doherty switched-capacitor power amplifier for a sub-GHz
radio SoC on SKY130. A 6-bit amplitude control word (ACW, codes 0 to 62) enables capacitor
units in a main array and then in a peaking array. Each array switches its unit capacitors
between vdd and ground at the LO rate, so it acts as a voltage source whose amplitude follows
its code. The two arrays are combined in series through two transformers, so the peaking
array modulates the load of the main array without a quarter-wave inverter, and the
efficiency peaks again at code 31 (6 dB back-off, main array full, peaking array idle).

```
                          trim[2:0]                           peak_en[8:0]
                              |                                    |
lo_in --+--> LO gate --> delay line (trimmed) --> phase comp --> LO buffer ==2==> peaking array (31 units, drawn) --peak_p, peak_m--+
(50 ohm)|     ^ peak_run                                            ^ peak_en[8:0]                                  |
        +--> LO gate --> delay line (code 4)  --> phase comp --> LO buffer ==2==> main array (31 units, drawn) --main_p, main_m--+--> output network --> out (50 ohm)
              (held running)                         ^ main_en[8:0]      ^ main_en[8:0]        T1: main_p to peak_m
acw[5:0], bb_clk, rst_n --> decoder --> enable drivers ---------------------+                     T2: peak_p to main_m
                                                                                                 secondaries in series
```

The peaking LO path stops while the peaking array is idle (codes 0 to 31): the decoder
registers peak_run with the enables, and a clock gate at the head of the peaking path
passes whole LO pulses only. The main path has an identical gate held running, so both
paths keep one delay. Each LO buffer drives one rail a side, and each unit takes its
non-overlap from the opposite switch gate through two-input gates beside its switches. A
phase compensation block ahead of each LO buffer adds a delay that grows with its own
array's code, against the earlier plate edges of the higher codes, which are the main
source of AM-PM; the rails themselves do not change with the code.

## Results

Every figure below comes from one `signoff run` of `signoff/foudra.toml` (`.ci/run` on a
clean clone of commit 374c3fc of this design with an empty HOME, 2026-12-23, 92.2 minutes;
the commit after it changes only the documents and the reasons in the list of open items,
and the datasheet's plots and results table, which `make datasheet` made from the run's
output). It ended in SIGNOFF OPEN: every row that failed stands in the list of open items
with its reason. The transistor
rows of the specification come from the whole circuit with the drawn array, extracted
(capacitance only), as both the main and the peaking array, every other analog block as
transistors from its schematic, and the decoder's synthesised netlist in co-simulation with
its enable drivers as transistors. The model rows come from the real-number model against
the whole circuit, and the decoder rows from the RTL and the synthesised netlist in Icarus
and the decoder's routed layout. The block rows come from each block's schematic, except
the unit, drive and array rows, which hold the extracted array. The drawn array's own
configuration (`signoff/foudra_main_array.toml`) passed in the same run: no DRC error in
either deck, LVS matched, and a switch resistance of 9.18 ohm at ss_hot against 10
(extracted layout). The trim code is 0. The Datasheet gives every row at every corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| pout: output power at code 62 | at least 13 dBm | 15.41 | 13.49 | 13.45 | 16.73 | met |
| efficiency_full: efficiency at code 62 | at least 30 % | 29.76 | 26.30 | 25.63 | 31.26 | missed, out of reach with the rebuilt drive |
| efficiency_backoff: efficiency at code 31 | at least 22 % | 20.09 | 18.53 | 17.39 | 21.22 | missed, out of reach with the rebuilt drive |
| efficiency_backoff_stretch | at least 28 % at tt | 20.09 | | | | missed (stretch) |
| supply_power: supply power at code 62 | at most 120 mW at tt | 116.7 | | | | met |
| inl: static AM-AM INL, 6 mismatch samples at tt | at most 1 LSB | 1.068 (samples 0.941 to 1.068, nominal 0.994) | | | | missed, open |
| inl_corners: INL at each corner, nominal (own, stretch) | at most 1 LSB | 0.99 | 1.92 | 1.35 | 0.91 | missed (stretch) |
| ampm: AM-PM peak to peak, trim code held | at most 8 deg | 4.79 | 15.76 | 12.10 | 1.09 | missed at the slow corners |
| ampm_untrimmed: AM-PM at trim code 4 | printed | 9.21 | | | | printed |
| function_typical, function: rising steps | at least 15 | 15 | 15 | 15 | 15 | met |
| model_agreement: model against transistor amplitude, codes 8 and up | at most 0.3 dB | 0.012 | 0.049 | 0.008 | 0.009 | met |
| evm: 64-QAM OFDM at 8 dB PAPR through the model | at most -30 dB | -38.77 | -38.32 | -38.61 | -38.75 | met |
| decoder_bench, decoder_reset, decoder_route | 0 | 0 | | | | met |
| decoder_setup_slack, decoder_hold_slack: slow and fast corners, 5% derate | at least 0 ns | 0.957, 0.324 | | | | met |

The project's own rows from the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| network_efficiency | at least 70 % | 72.9 | 72.8 | 72.8 | 72.7 | met |
| network_detune | -25 to 25 deg | -5.6 | 8.4 | 8.4 | -21.8 | met |
| delay_line_max | at most 300 ps | 163 | 241 | 232 | 126 | met |
| delay_line_monotonic | at least 1 ps | 3.5 | 3.8 | 4.7 | 2.4 | met |
| delay_line_lsb | at most 8 ps at tt | 7.63 | | | | met |
| delay_line_duty_low, delay_line_duty_high | 48 to 52 % | 50.1 | 49.9, 51.5 | 48.8, 49.4 | 50.6, 51.0 | met |
| delay_line_swing | at least 90 % | 99.99 | 99.91 | 99.82 | 100.0 | met |
| phase_comp_monotonic | at least 0 ps | 3.18 | 5.72 | 5.41 | 1.73 | met |
| phase_comp_duty_0, phase_comp_duty_31: duty change | -1 to 1 % | -0.21, -0.29 | -0.46, 0.71 | -0.50, -0.45 | 0.31, 0.34 | met |
| antiphase_skew | at most 5 ps | 1.71 | 2.07 | 3.28 | 0.15 | met |
| enable_delay_change | at most 2 ps | 0.20 | 0.26 | 0.22 | 0.27 | met |
| lo_gate_pulse_min | at least 90 % | 99.9 | 99.2 | 98.9 | 99.5 | met |
| lo_gate_runts, lo_gate_stray_pulses | 0 | 0 | 0 | 0 | 0 | met |
| lo_gate_duty_change | -1 to 1 % | -0.03 | 0.38 | -0.52 | 0.24 | met |
| lo_gate_delay | at most 150 ps | 77.5 | 109.5 | 107.4 | 57.1 | met |
| lo_gate_stopped_current | at most 1000 nA | 47.6 | 44.9 | 66.9 | 32.9 | met |
| lo_gate_pulses, lo_gate_input_cap, lo_gate_stopped_level | at least 7, at most 30 fF, at most 50 mV | 7, 18.6, 2.9 | 7, 17.0, 2.7 | 7, 18.1, 3.3 | 7, 18.9, 2.6 | met |
| drive_capacitance: switching capacitance a unit side, every enable high | at most 90 fF at tt | 169.3 | | | | missed, out of reach with this floorplan |
| drive_capacitance_idle: every enable low | at most 10 fF at tt | 0.002 | | | | met |
| lo_path_power: LO gate, delay line, LO buffer and rails | at most 5.5 mW at tt | 3.48 | | | | met |
| phase_comp_power | at most 0.5 mW at tt | 0.490 | | | | met |
| gate_transition: slowest switch-gate edge, 10 to 90 % | at most 110 ps | 110.2 | 148.1 | 146.4 | 88.1 | missed |
| switching_frequency: f_sw of the drawn array | at least 7.5 GHz at tt | 4.82 | | | | missed |
| nonoverlap_min | at least 10 ps | 22.6 | 78.8 | 22.6 | 25.1 | met |
| nonoverlap_min_hot: ff_cold at 85 C | at least 10 ps | | | | 3.3 | missed |
| nonoverlap_max | at most 60 ps | 61.7 | 110.2 | 100.3 | 39.9 | missed |
| switch_resistance | at most 10 ohm | 7.45 | 9.14 | 9.16 | 6.21 | met |
| array_ampm_main | at most 4 deg | 2.70 | 9.99 | 6.60 | 0.64 | missed at the slow corners |
| array_ampm | at most 8 deg | 4.79 | 15.67 | 11.99 | 1.06 | missed at the slow corners |
| trim_recorded | 0 at tt | 0 (steps +0.302 and +0.562 deg at codes 0 and 1) | | | | met |
| trim_settling | at most 0.02 deg at tt | 0.0013 | | | | met |
| model_phase: model against transistor phase, codes 8 and up | at most 2 deg | 0.12 | 0.72 | 0.52 | 0.11 | met |
| model_static_inl | at most 1 LSB | 0.33 | 0.59 | 0.28 | 0.46 | met |
| decoder_reset_gates | 0 | 0 | | | | met |

The planted faults, each caught in the same run: the LO buffer's complement pass gate
weakened fails antiphase_skew (12.8 ps at ss_cold); the array's grid giving two slots of
segment en[5] to en[4] fails model_static_inl (2.18 to 2.43 LSB); the decoder's code-63
clamp dropped fails decoder_bench (3 failures); and the drawn array's bottom-plate via left
out fails LVS in its own configuration.

The switch drive is rebuilt to the plan's Switch drive section in its structure: one drive
rail a side from the LO buffer, and in each unit an enable NAND2, ratioed sensing gates
that take the non-overlap from the opposite switch gate, and fan-out-4 inverters into the
switches, drawn compact with the rails on met5 (135 to 140 fF each); a phase compensation
block ahead of each LO buffer; and the decoder in co-simulation. Against the CI run of the
former drive (76c40d0), the LO path fell from 9.5 to 3.5 mW at tt, the output power rose
to 13.45 dBm and more at every corner (met; 12.29 before at ss_cold), the AM-PM fell from
21.2 to 4.9 degrees at tt and from 36.6 to 15.8 at ss_cold (CI run of 87dadb9, before the
whole-circuit decks took the block runs' truncation tolerance and 10 ps steps), the
antiphase skew and the enable delay change are met, and the efficiency rose at the slow corners (code 62 by 1.2
to 2.8 points, code 31 by 0.3 to 1.0) and fell at tt and ff_cold (by 0.8 to 1.0 and 0.6). The drawn units switch 169 fF a unit side against a
budget of 90 fF (about 51 fF of wiring and the crowbar of the sensing gates' fights), so
both efficiency rows still miss, and the drive's own rows and the non-overlap limits at
ss_cold and at ff_cold and 85 C miss with them. The trim code that aligns the two paths
raised the nominal INL from 0.87 to 0.99 LSB, and one mismatch sample reads 1.07. Each row
that is not met stands in `signoff/pending` with its reason, and the Design failures
document records every attempt with its figures.

## Getting started

You need the tools of this machine on PATH (ngspice, xschem, yosys, magic, netgen, klayout,
Icarus Verilog, Verilator with g++, openroad and the `signoff` sign-off command), the OpenROAD flow scripts
under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. Two commands do the whole set-up:

| Command | What it does |
|---|---|
| `make whole` | builds the netlists, the decoder, the model and the main array layout, runs the nominal whole circuit at tt and prints its figures |
| `.ci/run` | installs the packages that the tests use, then runs `make check` as CI does |

The test command is `make check`. It runs the measurement tests (`make test`) and then
`signoff run` on each configuration in `signoff/` (`make signoff`).

`make whole` prints nothing while the simulation runs. In the CI run of 374c3fc the
nominal whole run at tt took 24 minutes of wall time beside six other runs, and on
2026-12-23 one with the same deck took 22.5 minutes beside three or four others, with 2.17
GB at most (`/usr/bin/time`); it was not timed alone. ngspice keeps the run's log in
`build/signoff/foudra.sim.whole/spec/whole/tt/run.log`, which shows the operating point as
the transient starts. signoff then prints the figures and the rows, and make exits with
Error 1 because rows of the whole testbench still miss their limits at tt
(efficiency_full and efficiency_backoff, each in `signoff/pending`). That exit is the
run's verdict, not a failure of the run.

Other targets:

| Command | What it does |
|---|---|
| `make mismatch` | the whole circuit at tt with the 6 mismatch samples of the inl row and the nominal run (7 runs of about 2.2 GB, all at once) |
| `make trim` | the full trim search at tt, which writes the best code into `params/trim.spice` |
| `make crossed` | the short testbenches at the crossed corners, and the table in `doc/crossed_corners.rst` |
| `make layout` | draws the array in Magic (`build/layout/foudra_main_array.gds`), which serves as the main and the peaking array |
| `make model` | compiles the real-number model in Icarus (the model testbenches compile it again in their run folders) |
| `make decoder-flow` | the decoder through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners (about a minute) |
| `make datasheet DATASHEET_LABEL=...` | the datasheet's plots and results table from a sign-off run's output folder (`DATASHEET_RUN`, by default `build/signoff/foudra`); needs `pip install -r requirements-plots.txt` |

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it: it runs every testbench
at the corners of the specification, with fixed-seed mismatch where a row asks for it,
compares each figure with its limit, checks the drawn main array (DRC, LVS, extraction) and
plants the faults listed in the configurations. Only a run that ends in SIGNOFF PASS is
signed off. Until then it ends in SIGNOFF OPEN, and every row that is not met yet, or whose
part is not built yet, stands in `signoff/pending` with its reason. The limits of the
specification are in `signoff/foudra.limits.toml`, a locked copy that the project does not
edit.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/foudra_main_array.toml` | analog | the drawn array: DRC in both decks, LVS, capacitance extraction, its switch resistance, the layout fault |
| `signoff/foudra.toml` | models | every row of the specification and the project's own rows, on the whole circuit with the extracted drawn array as both the main and the peaking array and the other blocks as schematics |

The corners are:

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |

## Testbenches

| Bench | Deck or script | What it measures |
|---|---|---|
| network | `benches/network.sp` | AC: load that each array side sees at 900 MHz, network efficiency |
| delay_line | `benches/delay_line.sp` | delay per trim code on both edges, step, duty, swing |
| lo_buffer | `benches/lo_buffer.sp` | true and complement skew at the end of the phase split, the two rails' edges and skew, drive edges with all enables low and high, the buffer's supply |
| phase_comp | `benches/phase_comp.sp` | delay of the phase compensation against the main code 0 to 31 on both edges, its steps, and its change of the duty cycle |
| drive | `benches/drive.sp` | the drawn array and the main LO path with no load, every enable high and then low: LO path and compensation supply, switching capacitance a unit side, switch-gate edges, on-resistance and f_sw |
| lo_gate | `benches/lo_gate.sp` | whole pulses at every start and stop of the peaking LO gate, duty, delay, stopped current |
| unit | `benches/unit.sp` | threshold non-overlap and gate edges at the switch gates of unit 30 of the drawn array (extracted, every unit on), on-resistance of the schematic unit |
| array | `benches/array.sp` | both LO paths, both arrays (the extracted drawn array) and the output network with static codes 3, 17, 31 and 62: output phase per code, plate and gate timing of main unit 30 |
| main_array | `benches/main_array.sp` | switch resistance of the drawn array alone (its own configuration) |
| whole | `benches/whole.sp` | the whole circuit through 16 codes: power, efficiency, INL, AM-PM |
| trim | `scripts/trim.py` | the phase step from code 31 to code 35 at the recorded trim code and its neighbours, each code in a static run of its own, and the untrimmed AM-PM |
| model_blocks | `scripts/model.py blocks` | AC characterisation at 900 MHz of the drawn array (switch admittance with the PMOS and with the NMOS switches on, each enable segment's share, top-plate stray) and of the output network (impedance matrix of the four top plates), then the model without switching factors: its static INL over codes 0 to 62 |
| model | `scripts/model.py compare` | the same characterisation, static runs of the array testbench at codes 2, 10, 20, 31, 35, 43, 52 and 62 for the switching factors, the model in Icarus at every code, and a whole-circuit sweep of codes 8, 16, 24, 31, 39, 47, 55 and 62: the largest amplitude and phase difference between model and transistors |
| evm | `scripts/model.py evm`, `scripts/evm.py` | the model as above, a 16-code whole-circuit sweep with 7 LO cycles a code (5 dropped, 2 measured), the lookup table from that sweep, and a 64-QAM OFDM through the table and the model |
| decoder_bench | `scripts/decoder_sim.py bench`, `verif/foudra_decoder_bench.sv` | the decoder in Icarus against the model's mapping of each code to main and peaking units: every code in order, in reverse and shuffled, and a reset in the middle |
| decoder_reset, decoder_reset_gates | `scripts/decoder_sim.py reset`, `verif/foudra_decoder_reset.sv` | unknown outputs after reset, with the clock stopped and running, on the RTL and on the synthesised netlist |
| decoder_flow | `scripts/decoder_flow.py`, `flow/decoder/` | the stock OpenROAD flow on sky130hd: router violations, and setup and hold slack at the slow and fast corners with a 5% derate |

The whole testbench feeds the LO (0 to vdd, 50 ps edges) through 50 ohm, runs bb_clk at
f_LO/8 and steps the ACW through 2, 8, 12, 16, 20, 24, 28, 31, 35, 39, 43, 47, 51, 55, 59
and 62 after two periods of reset. Each code lasts 8 LO cycles: the first 5 are dropped and
the last 3 are measured (`scripts/measure.py`). In the CI run of 500da82 at ss_cold the
output phase of code 8 lay 4.1 degrees from its settled value in the fourth cycle after its
code change and 0.19 degree in the fifth, and an EVM sweep with 6-cycle codes read it 0.71
degree away (Design failures, "EVM sweep window too short at ss_cold"). The decoder's
synthesised gate netlist runs in co-simulation (d_cosim, compiled by Verilator from the
kit's functional cell models, 150 ps from the clock to its outputs), with kit buffers at
transistor level driving the enable buses on the decoder's own supply, so the efficiency
counts the LO gates, delay lines, phase compensation, LO buffers and arrays only. The
transistor netlist took 0.22 ns from the clock to a register output and 0.75 ns to an
enable bus at tt, the co-simulation 0.20 and 0.73 ns (a deck of the decoder alone,
2026-12-22). The decoder's XSPICE
devices make ngspice lower its truncation tolerance (trtol) from 7 to 1 for the whole
circuit, so the testbench sets it back to 7 (`set xtrtol=7`), as in every deck without the
decoder, and takes time steps of at most 10 ps. In the array testbench at tt that read the
main half's AM-PM within 0.03 degree of 5 ps steps, where 20 ps steps left 0.1 degree of
error at trtol 1 and 0.9 at trtol 7; the model's block runs and sweeps and the trim sweep
take the same tolerance and steps (Design failures, "Whole circuit at another truncation
tolerance").

With both arrays extracted a whole-circuit run holds 2.17 GB (peak resident size from
`/usr/bin/time`), against 2.94 GB on the former drive: each drawn array extracts to 1116
device instances instead of 1426, and the decoder's 728 transistors run in co-simulation.
`make signoff` runs seven testbenches at once, and each command testbench runs its ngspice
sessions as the bench says (the trim bench two at once, so at most eight sessions). In the
CI run above `.ci/run` took 92.2 minutes of wall time and 582 minutes of CPU on 8 cores
(`/usr/bin/time`), with at most 17.5 GB in use on the machine (`free`, read every 30 s).
From the times of each run's files:

| Testbench | Runs | Each, in CI |
|---|---|---|
| whole | 4 corners and 6 mismatch samples | 23.1 to 27.3 minutes, seven at once |
| model | 4 corners | 22.2 to 30.8 minutes (block runs, then the 8-code sweep) |
| evm | 4 corners | 29.1 to 37.9 minutes (block runs, then the 16-code sweep of 7-cycle codes) |
| trim | tt | 24.9 minutes (the sweep and four static runs, each in a session of its own, two at once) |
| array | 4 corners | 4.8 to 7.4 minutes |
| every other testbench | | under 3 minutes a run |
| the three faults of `signoff/foudra.toml` | | 242 s in all |

The run before it on this machine, a `.ci/run` on a clean clone of 7266cce (the same design,
with the whole-circuit decks at the truncation tolerance of 1 that the decoder's XSPICE
devices set and 20 ps steps, six testbenches at once), took 135.7 minutes of wall time and
718 of CPU, over CI's limit of 120 minutes: its whole runs took 26.7 to 43.5 minutes each,
its model runs 20.0 to 37.2, its evm runs 29.3 to 46.9 and its trim run 34. A CI run of
87dadb9 with the same decks had taken 71.4 minutes on a machine where its whole runs took
13.0 to 21.7 minutes. The evm testbench
at ff_cold still starts last among the long runs, because signoff queues the runs in the
order of the rows, and it ran alone for its last minutes. The CI budget of the architecture
(45 minutes) is not met.

## Trim

The peaking delay line's trim sets the skew between the two LO paths. The trim bench
(`scripts/trim.py`) takes the phase step from code 31 to code 35 from steady state. Each
code runs in a transient of its own: reset, one baseband clock edge that registers a
constant ACW, and 19 LO cycles with time steps of at most 5 ps, of which the last 4 give the
phase. Code 31 runs once, at trim code 4, because the peaking path is stopped there, and
code 35 runs once for each trim code searched. Each static run and the sweep take an ngspice
session of their own (the decoder's co-simulation does not start afresh for a second
transient in one session; Design failures, "Trim search with the decoder in
co-simulation"). The row trim_settling holds
the change between each run's last two 4-cycle windows under 0.02 degree. The bench then
runs the 16 codes of the whole testbench at trim code 4, with that bench's time steps, and
prints the untrimmed AM-PM (ampm_untrimmed).

`make trim` searches every code 0 to 7 with four ngspice sessions of about 2.2 GB at once,
and `scripts/trim.py record` writes the code with the smallest step into
`params/trim.spice`, which every testbench reads. It refuses a search whose runs had not
settled. CI runs the same bench two sessions at a time, with the recorded code and its two
neighbours, and the row trim_recorded fails when the
recorded code is no longer the best of the three.

The code now recorded, 0, came from `make trim` (whole circuit, both arrays extracted, the
rebuilt switch drive) on 2026-12-22 on this machine: 17.9 minutes of wall time, the first
of them beside a mismatch run, and 2.17 GB at most in one session (`/usr/bin/time`). The
phase steps from code 31 to code 35 were, for trim codes 0 to 7: +0.301, +0.559, +0.792,
+0.984, +1.178, +1.324, +1.457 and +1.573 degree, so every code leaves the peaking path
late and code 0, the shortest delay, is best. The runs' last two windows differed by at
most 0.0015 degree. That search ran at the truncation tolerance of 1 that the decoder's
XSPICE devices set; in the CI run of 374c3fc, at 7, the steps at codes 0 and 1 read +0.302
and +0.562 degree, and code 0 stays best. The trim range no longer reaches a zero step: the rebuilt LO path
delays the peaking array's output against the main array's by about 0.3 degree more than
the shortest trim code removes. At 0.3 degree that step is small beside the AM-PM rows,
and a shorter delay at code 0 would need a change to the delay line, which was not made.

## Sources

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `foudra_lo_gate`, `foudra_delay_line`, `foudra_phase_comp`, `foudra_lo_buffer`, `foudra_unit` |
| `spice/` | levels above: `foudra_array` (schematic, with wire loads from the extraction, the load in the LO buffer testbench), `foudra_main_array` (the drawn array's schematic), `foudra_core`, `foudra_output_network` |
| `layout/foudra_main_array.tcl` | the array (main and peaking), drawn common-centroid by a Magic script with the kit's device generators |
| `rtl/foudra_decoder.sv` | the ACW decoder |
| `synth/`, `scripts/yosys_to_spice.py` | decoder synthesis to sky130_fd_sc_hd and its SPICE netlist |
| `spice/foudra_decoder_cosim.v`, `spice/foudra_decoder_cosim.spice.in` | the synthesised decoder in co-simulation for the whole-circuit decks: the wrapper that Verilator compiles with the kit's functional cell models, and the bridges around it (`make decoder` writes `build/decoder/foudra_decoder_cosim.spice`) |
| `params/trim.spice` | the trim code that the testbenches hold, written by `make trim` |
| `scripts/measure.py`, `scripts/trim.py`, `scripts/core_deck.py` | the measurements of the whole, array and trim testbenches, and the whole-circuit decks of the command testbenches |
| `model/` | the real-number SystemVerilog model (`foudra_model.sv`, with the package that maps a code to units) and its code table |
| `scripts/model.py`, `scripts/evm.py` | the model's characterisation, comparison and EVM testbenches |
| `verif/`, `scripts/decoder_sim.py` | the decoder's self-checking testbench and reset test in Icarus |
| `flow/decoder/`, `scripts/decoder_flow.py` | the decoder's OpenROAD flow |
| `scripts/datasheet_plots.py`, `scripts/results_table.py` | the datasheet's plots and results table |
| `crossed/`, `scripts/crossed_table.py` | the crossed corners, outside CI |
| `tests/` | tests of the measurements, and the planted faults |
| `doc/` | Datasheet, Design review, Design failures, Crossed corners, Main array layout |
