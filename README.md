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
lo_in --+--> delay line (trimmed) --> LO buffer ==4==> peaking array (31 units) --peak_p, peak_m--+
(50 ohm)|                                                ^ peak_en[8:0]                           |
        +--> delay line (code 4)  --> LO buffer ==4==> main array (31 units)    --main_p, main_m--+--> output network --> out (50 ohm)
                                                         ^ main_en[8:0]          T1: main_p to peak_m
acw[5:0], bb_clk, rst_n --> decoder ---------------------+                        T2: peak_p to main_m
                                                                                  secondaries in series
```

## Results

All figures below come from one `signoff run signoff/foudra.toml` (SIGNOFF OPEN) on the
schematics: every analog block as transistors from its xschem schematic or SPICE subcircuit,
with estimated wire loads and no extracted layout, and the decoder as kit standard cells at
transistor level. Worst means the worst of the corners that the row covers.

| Row | Limit | Worst value | Where | Other corners | Status |
|---|---|---|---|---|---|
| pout: output power at code 62 | at least 13 dBm | 14.00 dBm | ss_cold | tt 15.63, ss_hot 14.07, ff_cold 16.54 | met |
| efficiency_full: efficiency at code 62 | at least 30 % | 38.5 % | ss_hot | tt 41.5, ss_cold 39.1, ff_cold 41.4 | met |
| efficiency_backoff: efficiency at code 31 | at least 22 % | 26.2 % | ss_hot | tt 28.3, ss_cold 28.1, ff_cold 27.9 | met |
| efficiency_backoff_stretch: code 31, stretch | at least 28 % | 28.3 % | tt | | met (stretch) |
| supply_power: supply power at code 62 | at most 120 mW | 88.1 mW | tt | | met |
| inl: static AM-AM INL, 6 mismatch samples | at most 1 LSB | 1.018 LSB | tt, sample 2 | samples 0.985 to 1.018 | missed, open |
| ampm: AM-PM peak to peak, trim code 4 held | at most 8 deg | 37.6 deg | ss_cold | tt 16.6, ss_hot 31.4, ff_cold 6.2 | missed, open |
| ampm_untrimmed: AM-PM at the mid trim code | printed | | | | not built (trim) |
| function_typical: rising steps at tt | at least 15 | 15 | tt | | met |
| function: rising steps | at least 15 | 15 | every corner | | met |
| model_agreement: model against transistors | at most 0.3 dB | | | | not built (model) |
| evm: EVM through the model | at most -30 dB | | | | not built (EVM bench) |
| decoder_bench, decoder_reset | 0 | | | | not built |
| decoder_route, decoder_setup_slack, decoder_hold_slack | 0, at least 0 ns | | | | not built |

The project's own rows from the same run:

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| network_efficiency | at least 70 % | 72.7 % | ff_cold | met |
| network_detune | -25 to 25 deg | -21.8 deg | ff_cold | met |
| delay_line_max | at most 300 ps | 242 ps | ss_cold | met |
| delay_line_monotonic | at least 1 ps | 2.4 ps | ff_cold | met |
| delay_line_lsb (tt) | at most 8 ps | 7.65 ps | tt | met |
| delay_line_duty_low, delay_line_duty_high | 48 to 52 % | 48.9 %, 51.6 % | ss_hot, ss_cold | met |
| delay_line_swing | at least 90 % | 99.8 % | ss_hot | met |
| antiphase_skew | at most 5 ps | 14.3 ps | ss_cold | missed, open |
| enable_delay_change | at most 2 ps | 0.62 ps | ss_cold | met |
| nonoverlap_min | at least 10 ps | 17.6 ps | ff_cold | met |
| nonoverlap_max | at most 60 ps | 70.2 ps | ss_cold | missed, open |
| switch_resistance | at most 10 ohm | 9.5 ohm | ss_cold | met |

The planted fault (the LO buffer's split outputs swapped) fails the row nonoverlap_min, as
it must. Each open row stands in the list of open items, `signoff/pending`, with its reason, and the
Design failures document in `doc/` records each failure met so far with its cause and fix.

## Getting started

You need the tools of this machine on PATH (ngspice, xschem, yosys, and the `signoff`
sign-off command) and the SKY130 kit under `$PDK_ROOT`. Two commands do the whole set-up:

| Command | What it does |
|---|---|
| `make whole` | builds the netlists and the decoder, runs the whole circuit at tt and prints its figures |
| `.ci/run` | installs the packages that the tests use, then runs `make check` as CI does |

The test command is `make check`. It runs the measurement tests (`make test`) and then
`signoff run signoff/foudra.toml` on the whole configuration (`make signoff`).

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it: it runs every testbench
at the corners of the specification, with fixed-seed mismatch where a row asks for it,
compares each figure with its limit, and plants the faults listed in the configuration. Only
a run that ends in SIGNOFF PASS is signed off. Until then it ends in SIGNOFF OPEN, and every
row that is not met yet, or whose part is not built yet, stands in `signoff/pending` with its
reason. The limits of the specification are in `signoff/foudra.limits.toml`, a locked copy
that the project does not edit; `signoff/foudra.toml` includes it and adds the benches, the
project's own rows and the faults.

The corners are:

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |

## Testbenches

| Bench | Deck | What it measures |
|---|---|---|
| network | `benches/network.sp` | AC: load that each array side sees at 900 MHz, network efficiency |
| delay_line | `benches/delay_line.sp` | delay per trim code on both edges, step, duty, swing |
| lo_buffer | `benches/lo_buffer.sp` | true and complement skew, drive edges with all enables low and high |
| unit | `benches/unit.sp` | non-overlap at the switch gates, switch on-resistance |
| whole | `benches/whole.sp` | the whole circuit through 16 codes: power, efficiency, INL, AM-PM |

The whole testbench feeds the LO (0 to vdd, 50 ps edges) through 50 ohm, runs bb_clk at
f_LO/8 and steps the ACW through 2, 6, 10, 14, 18, 22, 26, 31, 35, 39, 43, 47, 51, 55, 59
and 62 after two periods of reset. Each code lasts 8 LO cycles: the first 4 are dropped and
the next 4 are measured (`scripts/measure.py`). The decoder runs as kit standard cells at
transistor level on its own supply, so the efficiency counts the LO buffers, delay lines and
arrays only. In the sign-off run above, the whole testbench at tt took 12 minutes of one core (ss_cold 11, ff_cold 14), and
the whole sign-off run took 23 minutes on 8 cores.

## Sources

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `foudra_delay_line`, `foudra_lo_buffer`, `foudra_unit` |
| `spice/` | levels above: `foudra_array`, `foudra_core`, `foudra_output_network` |
| `rtl/foudra_decoder.sv` | the ACW decoder |
| `synth/`, `scripts/yosys_to_spice.py` | decoder synthesis to sky130_fd_sc_hd and its SPICE netlist |
| `params/trim.spice` | the trim code that the whole testbench holds |
| `scripts/measure.py` | the whole testbench's measurements |
| `tests/` | tests of the measurements, and the planted faults |
| `doc/` | Design review and Design failures |
