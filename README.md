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
clean clone of commit 76c40d0 of this design with an empty HOME, 2026-12-22, 62 minutes;
the commits after it change only the documents, one comment in `scripts/model.py`, a
progress line in `tests/test_decoder_sim.py` and the wording of the run in `make
datasheet`, and add the datasheet's plots and results table, which that target made from
the run's output). It ended in SIGNOFF OPEN:
every row that failed stands in `signoff/pending`. The transistor rows of the
specification come from the whole circuit with the drawn array, extracted (capacitance
only), as both the main and the peaking array, every other block as transistors from its
schematic, and the decoder as kit standard cells. The model rows come from the real-number
model against the whole circuit, and the decoder rows from the RTL in Icarus and the
decoder's routed layout. The block rows come from each block's schematic, except the unit
and array rows, which hold the extracted array. The drawn array's own configuration
(`signoff/foudra_main_array.toml`) passed in the same run: no DRC error in either deck, LVS
matched, and a switch resistance of 9.46 ohm at ss_cold against 10 (extracted layout). The
circuit is the one of the CI runs of 500da82 and 1879520, at the same trim code 5, and
every figure of the whole, array and block benches came out the same to the digits shown.
The Datasheet gives every row at every corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| pout: output power at code 62 | at least 13 dBm | 15.20 | 12.29 | 12.69 | 16.54 | missed, out of reach with the present drive |
| efficiency_full: efficiency at code 62 | at least 30 % | 30.6 | 23.5 | 24.4 | 32.3 | missed, out of reach with the present drive |
| efficiency_backoff: efficiency at code 31 | at least 22 % | 20.7 | 17.5 | 17.1 | 21.8 | missed, out of reach with the present drive |
| efficiency_backoff_stretch | at least 28 % at tt | 20.7 | | | | missed (stretch) |
| supply_power: supply power at code 62 | at most 120 mW at tt | 108.2 | | | | met |
| inl: static AM-AM INL, 6 mismatch samples at tt | at most 1 LSB | 1.0035 (samples 0.92 to 1.0035, nominal 0.95) | | | | missed, open |
| inl_corners: INL at each corner, nominal (own, stretch) | at most 1 LSB | 0.95 | 3.98 | 2.41 | 0.71 | missed (stretch) |
| ampm: AM-PM peak to peak, trim code held | at most 8 deg | 21.2 | 36.6 | 32.1 | 14.6 | missed, out of reach with the present drive |
| ampm_untrimmed: AM-PM at trim code 4 | printed | 20.4 | | | | printed |
| function_typical: rising steps at tt | at least 15 | 15 | | | | met |
| function: rising steps | at least 15 | 15 | 15 | 15 | 15 | met |
| model_agreement: model against transistor amplitude, codes 8 and up | at most 0.3 dB | 0.037 | 0.135 | 0.094 | 0.029 | met |
| evm: 64-QAM OFDM at 8 dB PAPR through the model | at most -30 dB | -38.75 | -38.29 | -38.59 | -38.66 | met |
| decoder_bench: failed checks of the decoder testbench | 0 | 0 | | | | met |
| decoder_reset: unknown outputs after reset | 0 | 0 | | | | met |
| decoder_route: router violations | 0 | 0 | | | | met |
| decoder_setup_slack, decoder_hold_slack: slow and fast corners, 5% derate | at least 0 ns | 0.957, 0.324 | | | | met |

The project's own rows from the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| network_efficiency | at least 70 % | 72.9 | 72.8 | 72.8 | 72.7 | met |
| network_detune | -25 to 25 deg | -5.6 | 8.4 | 8.4 | -21.8 | met |
| delay_line_max | at most 300 ps | 164 | 242 | 233 | 127 | met |
| delay_line_monotonic | at least 1 ps | 3.5 | 3.8 | 4.7 | 2.4 | met |
| delay_line_lsb | at most 8 ps at tt | 7.65 | | | | met |
| delay_line_duty_low, delay_line_duty_high | 48 to 52 % | 50.1 | 49.9, 51.5 | 48.8, 49.4 | 50.6, 51.0 | met |
| delay_line_swing | at least 90 % | 99.97 | 99.85 | 99.78 | 100.0 | met |
| antiphase_skew | at most 5 ps | 2.9 | 7.7 | 6.2 | 2.4 | missed, open |
| enable_delay_change | at most 2 ps | 11.9 | 24.8 | 19.5 | 7.2 | missed, open |
| rail_dead_time | at least 30 ps | 52.7 | 81.1 | 73.9 | 39.5 | met |
| lo_gate_pulse_min | at least 90 % | 99.9 | 99.2 | 98.9 | 99.5 | met |
| lo_gate_runts, lo_gate_stray_pulses | 0 | 0 | 0 | 0 | 0 | met |
| lo_gate_duty_change | -1 to 1 % | -0.03 | 0.38 | -0.52 | 0.24 | met |
| lo_gate_delay | at most 150 ps | 77.5 | 109.5 | 107.4 | 57.1 | met |
| lo_gate_stopped_current | at most 1000 nA | 47.6 | 44.9 | 66.9 | 32.9 | met |
| lo_gate_pulses, lo_gate_input_cap, lo_gate_stopped_level | at least 7, at most 30 fF, at most 50 mV | 7, 18.6, 2.9 | 7, 17.0, 2.7 | 7, 18.1, 3.3 | 7, 18.9, 2.6 | met |
| nonoverlap_min | at least 10 ps | 11.5 | 58.3 | 27.6 | 4.4 | missed, open |
| nonoverlap_min_hot: ff_cold at 85 C | at least 10 ps | | | | -12.4 | missed, open |
| nonoverlap_max | at most 60 ps | 40.8 | 120.1 | 70.5 | 32.1 | missed, open |
| switch_resistance | at most 10 ohm | 7.70 | 9.48 | 9.46 | 6.43 | met |
| array_ampm_main | at most 4 deg | 13.3 | 26.2 | 21.1 | 9.4 | missed, open |
| array_ampm | at most 8 deg | 19.0 | 35.9 | 30.5 | 12.1 | missed, open |
| trim_recorded | 0 at tt | 0 (steps -0.088, +0.075, +0.224 deg at codes 4, 5, 6) | | | | met |
| trim_settling | at most 0.02 deg at tt | 0.00011 | | | | met |
| model_phase: model against transistor phase, codes 8 and up | at most 2 deg | 0.76 | 0.59 | 0.51 | 0.79 | met |
| model_static_inl: model INL from the characterised ratios, no switching factors | at most 1 LSB | 0.34 | 0.61 | 0.25 | 0.41 | met |
| decoder_reset_gates: unknown outputs of the synthesised decoder after reset | 0 | 0 | | | | met |

The non-overlap rows come from the unit testbench on unit 30 of the drawn array
(extracted). In the CI run before this one, on the schematic unit, nonoverlap_min and
nonoverlap_min_hot were met; the drawn unit's side m falling edge is the short one (Design
failures, "Non-overlap of the drawn unit").

The planted faults, each caught in the same run: the LO buffer's split outputs swapped
fails rail_dead_time (-87 to -42 ps); the array's grid giving two slots of segment en[5]
to en[4] fails model_static_inl (2.16 to 2.43 LSB); the decoder's code-63 clamp dropped
fails decoder_bench (3 failures); and the drawn array's bottom-plate via left out fails
LVS in its own configuration.

The whole circuit does its job at every corner (15 rising steps), meets the supply power,
and meets full-power efficiency at tt and ff_cold. The model follows the transistors within
0.14 dB and 0.79 degree from code 8 up at every corner, the EVM through it lies within
0.4 dB of its floor of -38.7 to -38.8 dB, which clipping and quantisation set, and the
decoder meets its testbench, reset test and flow. INL under mismatch misses by 0.0035 LSB
in one of the six samples. It misses the power at the slow corners, the full-power
efficiency at the slow corners, the efficiency at code 31 at every corner, AM-PM, and the
non-overlap of the drawn unit. Fifteen recorded attempts (Design failures) traded the power,
efficiency, AM-PM and non-overlap rows against each other within the present switch drive,
so they stand unmet with their best figures until the drive is rebuilt to the budget of the
architecture's Switch drive section. The INL has no attempt of its own yet. The unit is now drawn in nine columns a side (Main array layout, "Unit cell"),
which cut each unit side's inner wiring from about 99 to about 60 fF, and halved the
array's area (Design failures, "Unit drawn in columns"). Against the CI run of the
single-row unit, the efficiency rose by 0.0 to 3.1 points at code 62 and 1.1 to 2.5 points
at code 31, the power at ss_hot by 0.45 dB and the AM-PM at ss_cold fell from 38.1 to 36.6
degrees, while the power at ss_cold fell by 0.36 dB, the AM-PM at tt rose from 15.3 to 21.2
degrees and the INL under mismatch from 0.79 to 1.0035 LSB. Each row that is not met stands
in `signoff/pending` with its reason, and the Design failures document records every
attempt with its figures.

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

`make whole` prints nothing while the simulation runs. It took 13.0 minutes of wall time
alone on this machine on 2026-12-21, with 2.94 GB at most (`/usr/bin/time`), and ngspice
keeps the run's log in `build/signoff/foudra.sim.whole/spec/whole/tt/run.log`, which shows
the operating point as the transient starts. signoff then prints the figures and the rows,
and make exits with Error 1 because rows of the whole testbench still miss their limits
(efficiency_backoff and ampm at tt, each in `signoff/pending`). That exit is the run's
verdict, not a failure of the run.

Other targets:

| Command | What it does |
|---|---|
| `make mismatch` | the whole circuit at tt with the 6 mismatch samples of the inl row and the nominal run (7 runs of about 2.9 GB, six at once) |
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
2026-12-22). The testbench
takes time steps of at most 20 ps. At that step a static run at code 31 read an output
phase 1.8 degrees away from the same run at 5 ps (Design failures, "Trim search cannot
separate codes 4 and 5"). How much of that differs from code to code, and so enters the
AM-PM rows, was not measured.

With both arrays extracted a whole-circuit run holds 2.94 GB (peak resident size from
`/usr/bin/time`). Under signoff's start-up file ngspice reads and expands the circuit in
about 20 s (`rusage all` in a trim search: 1.3 s loading, 14.8 s expanding, 4.0 s parsing),
so a run's time is its transient, of which that search spent three quarters loading the
kit's devices. `make signoff` runs six testbenches at once, and each command testbench
runs one ngspice session at a time. In the CI run above `.ci/run` took 62.4 minutes of wall
time and 325 minutes of CPU on 8 cores (`/usr/bin/time`), with at most 20.7 GB in use on
the machine (`free`, read every 15 s from its tenth minute on). From the times of each
run's files:

| Testbench | Runs | Each, in CI |
|---|---|---|
| whole | 4 corners and 6 mismatch samples | 12.6 to 18.8 minutes, six at once |
| model | 4 corners | 10.8 to 17.6 minutes (block runs, then the 8-code sweep) |
| evm | 4 corners | 14.9 to 23.4 minutes (block runs, then the 16-code sweep of 7-cycle codes) |
| trim | tt | 17.4 minutes (static runs beside the sweep, two sessions) |
| array | 4 corners | 2.8 to 4.1 minutes |
| decoder_flow | once | 0.9 minute |
| every other testbench | | under 1.5 minutes a run |
| the three faults of `signoff/foudra.toml` | | 58 s in all |

The evm testbench at ff_cold ran last, from the 38th to the 61st minute, beside the short
testbenches. The CI run of 1879520 just before, with 6-cycle EVM codes, took 60.0 minutes
and 315 of CPU, and that of 500da82, before the model, EVM and decoder testbenches, took
34.7 minutes and 210 of CPU. The CI budget of the architecture (45 minutes) is not met:
the model and EVM testbenches add eight runs of about a whole run's length, and the cut in
device count that would pay for them goes with the rebuilt switch drive. The first cut, on
schematic arrays with 50 fF rail estimates, took 12 minutes and 1.9 GB a whole run alone.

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

The code now recorded, 5, came from `make trim` (whole circuit, both arrays extracted) on
2026-12-21 on this machine: 22 minutes of wall time beside that CI search, and 2.94 GB at
most in one session (`/usr/bin/time`). The phase steps from code 31 to code 35 were, for
trim codes 0 to 7: -1.035, -0.761, -0.513, -0.302, -0.088, +0.075, +0.224 and +0.353
degree, so code 5 is best by 0.013 degree over code 4. The runs' last two windows differed
by at most 0.00024 degree. A code's step moved by under 0.01 degree when the time steps
went from 10 to 5 ps, and by 0.06 to 0.11 degree from 20 to 10 ps, where the search chose
code 4 (Design failures, "Trim search cannot separate codes 4 and 5"). In the CI run above
the search at codes 4, 5 and 6 took 17.4 minutes beside the whole testbench's second wave,
read steps of -0.088, +0.075 and +0.224 degree, and wrote the same data, bit for bit, as
the same runs and the sweep of this full search (`cmp`), so trim_recorded was met. The
trim bench's deck pieces have since moved into `scripts/core_deck.py`, which the model and
EVM testbenches share, and a trim deck written after the move matched one written before
it, byte for byte.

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
