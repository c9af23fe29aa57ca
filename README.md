# Foudra

Foudra is a 900 MHz voltage-mode Doherty switched-capacitor power amplifier for a sub-GHz
radio SoC on SKY130. A 6-bit amplitude control word (ACW, codes 0 to 62) enables capacitor
units in a main array and then in a peaking array. Each array switches its unit capacitors
between vdd and ground at the LO rate, so it acts as a voltage source whose amplitude follows
its code. The two arrays are combined in series through two transformers, so the peaking
array modulates the load of the main array without a quarter-wave inverter, and the
efficiency peaks again at code 31 (6 dB back-off, main array full, peaking array idle).

```
                          trim[2:0]
                              |
lo_in --+--> LO gate --> delay line (trimmed) --> LO buffer ==4==> peaking array (31 units) --peak_p, peak_m--+
(50 ohm)|     ^ peak_run                                             ^ peak_en[8:0]                           |
        +--> LO gate --> delay line (code 4)  --> LO buffer ==4==> main array (31 units, drawn) --main_p, main_m--+--> output network --> out (50 ohm)
              (held running)                                         ^ main_en[8:0]         T1: main_p to peak_m
acw[5:0], bb_clk, rst_n --> decoder --> enable drivers --------------+                      T2: peak_p to main_m
                                                                                            secondaries in series
```

The peaking LO path stops while the peaking array is idle (codes 0 to 31): the decoder
registers peak_run with the enables, and a clock gate at the head of the peaking path
passes whole LO pulses only. The main path has an identical gate held running, so both
paths keep one delay. Every enabled unit also switches a small MIM capacitor onto each
drive rail of its array, so the rail edges slow by a fixed amount per code. This cancels
the earlier plate edges of the higher codes, which are the main source of AM-PM.

## Results

RESULTS_PLACEHOLDER

## Getting started

You need the tools of this machine on PATH (ngspice, xschem, yosys, magic, netgen, klayout
and the `signoff` sign-off command) and the SKY130 kit under `$PDK_ROOT`. Two commands do
the whole set-up:

| Command | What it does |
|---|---|
| `make whole` | builds the netlists, the decoder and the main array layout, runs the nominal whole circuit at tt and prints its figures |
| `.ci/run` | installs the packages that the tests use, then runs `make check` as CI does |

The test command is `make check`. It runs the measurement tests (`make test`) and then
`signoff run` on each configuration in `signoff/` (`make signoff`).

Other targets:

| Command | What it does |
|---|---|
| `make mismatch` | the whole circuit at tt with the 6 mismatch samples of the inl row and the nominal run (7 runs, about 19 GB) |
| `make trim` | the full trim search at tt, which writes the best code into `params/trim.spice` |
| `make crossed` | the short testbenches at the crossed corners, and the table in `doc/crossed_corners.rst` |
| `make layout` | draws the main array in Magic (`build/layout/foudra_main_array.gds`) |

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
| `signoff/foudra_main_array.toml` | analog | the drawn main array: DRC in both decks, LVS, capacitance extraction, its switch resistance, the layout fault |
| `signoff/foudra.toml` | models | every row of the specification and the project's own rows, on the whole circuit with the extracted main array and the other blocks as schematics |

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
| lo_buffer | `benches/lo_buffer.sp` | true and complement skew, drive edges with all enables low and high |
| lo_gate | `benches/lo_gate.sp` | whole pulses at every start and stop of the peaking LO gate, duty, delay, stopped current |
| unit | `benches/unit.sp` | non-overlap at the switch gates, switch on-resistance |
| array | `benches/array.sp` | both LO paths, the drawn main array, the peaking array and the output network with static codes 3, 17, 31 and 62: output phase per code, plate and gate timing of main unit 30 |
| main_array | `benches/main_array.sp` | switch resistance of the drawn main array alone (its own configuration) |
| whole | `benches/whole.sp` | the whole circuit through 16 codes: power, efficiency, INL, AM-PM |
| trim | `scripts/trim.py` | the phase step from code 31 to code 35 at the recorded trim code and its neighbours, and the untrimmed AM-PM |

The whole testbench feeds the LO (0 to vdd, 50 ps edges) through 50 ohm, runs bb_clk at
f_LO/8 and steps the ACW through 2, 8, 12, 16, 20, 24, 28, 31, 35, 39, 43, 47, 51, 55, 59
and 62 after two periods of reset. Each code lasts 8 LO cycles: the first 5 are dropped and
the last 3 are measured (`scripts/measure.py`). A run at ss_cold showed why the window is
not shorter: at code 8 the output phase in the fifth cycle of its window was still 1.6
degrees from its settled value (0.05 LSB in amplitude), against the 0.1 degree and 0.1 LSB
that a shorter window would have to show. The decoder runs as kit standard cells at
transistor level on its own supply, with kit buffers driving the enable buses, so the
efficiency counts the LO gates, LO buffers, delay lines and arrays only.

RUNTIME_PLACEHOLDER

## Trim

The peaking delay line's trim sets the skew between the two LO paths. `make trim` runs the
trim bench at tt with every code 0 to 7: one transient steps the trim through pairs of code
windows at 31 and 35 and takes the phase step between them, and `scripts/trim.py record`
writes the code with the smallest step into `params/trim.spice`, which every testbench
reads. CI runs the same bench with the recorded code and its two neighbours, and the row
trim_recorded fails when the recorded code is no longer the best of the three.

TRIM_PLACEHOLDER

## Sources

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `foudra_lo_gate`, `foudra_delay_line`, `foudra_lo_buffer`, `foudra_unit` |
| `spice/` | levels above: `foudra_array` (schematic, with wire loads from the extraction), `foudra_main_array` (the drawn array's schematic), `foudra_core`, `foudra_output_network` |
| `layout/foudra_main_array.tcl` | the main array, drawn common-centroid by a Magic script with the kit's device generators |
| `rtl/foudra_decoder.sv` | the ACW decoder |
| `synth/`, `scripts/yosys_to_spice.py` | decoder synthesis to sky130_fd_sc_hd and its SPICE netlist |
| `params/trim.spice` | the trim code that the testbenches hold, written by `make trim` |
| `scripts/measure.py`, `scripts/trim.py` | the measurements of the whole, array and trim testbenches |
| `crossed/`, `scripts/crossed_table.py` | the crossed corners, outside CI |
| `tests/` | tests of the measurements, and the planted faults |
| `doc/` | Design review, Design failures, Crossed corners, Main array layout |
