Design review
=============

The plan was reviewed before any design work by readers who had no part in it. Each
reading took one kind of failure (ordinary operation, limits and mode changes, budgets),
worked concrete cases by hand and by phasor calculation, and reported only faults that it
could show with a failing case. The plan was then fixed. A second reading of the plan and
the specification added cases 9 and 10; nothing was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 26 35

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - A capacitor across a primary cannot resonate the magnetising inductance of a
       coupled-inductor model. At tt, code 62, with 39 nH and 1.4 pF across each primary
       the loop is 197 - j278 ohm and the output is 7.2 dBm.
     - serious
     - No capacitor across a primary. A series MIM capacitor resonates the secondaries and
       the array capacitance cancels the whole primary inductance.
     - network bench, rows network_efficiency and network_detune at every corner; whole
       bench, rows pout, efficiency_full
   * - 2
     - The power budget left the switch and winding resistances out of the loop current,
       which gives 13.6 dBm at tt and about 12 dBm at ss_hot.
     - serious
     - Budget from the loop equation, with wider switches.
     - network bench (pout62_est_dbm), unit bench row switch_resistance, whole bench row
       pout at every corner
   * - 3
     - Untuned secondaries hold the network efficiency to 0.675, so code 31 falls to 21.5 %
       at ss_hot.
     - serious
     - The series capacitor resonates the secondaries, and the network reaches about 0.73
       with the values now used (26 nH and 3 nH windings).
     - network bench row network_efficiency; whole bench row efficiency_backoff
   * - 4
     - A delay line that starves one LO edge gives 29 % duty at ss_cold, code 0, and a trim
       step moves the pulse centre by half a step.
     - moderate
     - Every starved stage limits both its pull-up and its pull-down.
     - delay_line bench: duty, swing and delay per code at every corner
   * - 5
     - The drive rails see the NAND gates' Miller capacitance, so their load changes by
       30 to 60 fF with the code and the edges move by 5 to 10 ps.
     - moderate
     - One fixed inverter per drive per side ahead of the NAND gates.
     - lo_buffer bench row enable_delay_change (all enables low against all high)
   * - 6
     - A non-overlap taken at 50 % crossings still lets both switches conduct for 12 to
       15 ps per edge at ff_cold.
     - moderate
     - Non-overlap is taken from the NMOS gate crossing its threshold to the PMOS gate
       crossing vdd less its threshold. The thresholds come from kit devices in the
       testbench biased at 100 nA per square.
     - unit bench rows nonoverlap_min and nonoverlap_max at every corner, on unit 30 of
       the drawn array; lo_buffer bench row rail_dead_time and its planted fault
       split_outputs_swapped
   * - 7
     - 320 ns of the whole circuit at about 270 steps a cycle takes 17 to 35 minutes, and CI
       would take 33 to 75 minutes.
     - moderate
     - Settle 4 and measure 4 LO cycles a code, bb_clk at f_LO/8, 160 ns a run. The deck
       uses the KLU solver, which halves the time.
     - whole bench, timed at tt in the README
   * - 8
     - An enable edge can catch a unit in its PMOS phase, which gives one short overlap at
       each code change.
     - low
     - Accepted: once per code change, and the first 4 cycles of each code are dropped.
     - whole bench, supply power per code window
   * - 9
     - The transistor rows are judged on the schematic array. With real wiring the main
       array's drives can be 15 ps later than estimated, which adds 2.4 degrees of AM-PM
       that no row sees.
     - serious
     - Once the main array is drawn, the whole, trim and model testbenches take the main
       array from the extracted netlist under its own cell name, and the trim and the run
       time are measured again. The peaking array was first kept schematic; with the drawn
       main array beside it the two added out of phase above code 31 (Design failures,
       "Extracted main array lags the schematic peaking array"), because the schematic
       lacks the 12 to 16 fF of wiring on each inner node of a drawn unit. The peaking
       array is the same 31 units, so it now takes the same drawn cell in those benches.
     - whole, trim and array testbenches, which hold the extracted array for both the
       main and the peaking array; the drawn array's own configuration (DRC, LVS, switch
       resistance)
   * - 10
     - The EVM lookup table would come from the model that it corrects, so the model's own
       errors cancel. A transistor phase step of 5 degrees above code 31 gives about
       -27 dB, which a table from the model does not show.
     - serious
     - The table is built from the transistor 16-code sweep at the same corner and applied
       to the model.
     - evm testbench at every corner: it runs its own 16-code sweep of the whole circuit
       and builds the table from it. In its tests (``tests/test_evm.py``) a table whose
       AM-PM is wrong in sign read -26.7 dB against -38.8 dB matched, and a test fails if
       the two lie within 5 dB

The readings found no fault in the NAND gating polarity, which drive is wide, the enable
coding, the decoder mapping with the code 63 clamp, the transformer polarity, the
cancellation of true and complement skew, the figure definitions, reset, a stuck LO, passive
corners against transistors, MIM mismatch against INL, and settling.

First-cut review
----------------

Once the first cut ran, a main unit's bottom plate, switch gates and the top nodes were
saved in two whole-circuit runs at tt and ss_cold, and the revised plan was read again by
one reader against the budgets and limits with hand arithmetic, phasor and power fits and a
seeded OFDM calculation. The cases below came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 26 35

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 11
     - The AM-PM budget assumed linear switches. At tt the phase rose 0.44 degree a code
       over codes 2 to 31 while the plate crossing moved 42 ps and the gates less than 1 ps.
       At ss_cold the main half alone took 30 degrees.
     - serious
     - The AM-PM is treated as a switching transient with a charge term and a dead-time
       term. The array testbench reproduces it in a few minutes a corner and is the loop
       for every fix.
     - array testbench rows array_ampm_main and array_ampm at every corner; whole
       testbench row ampm
   * - 12
     - At full power the switches drop about a quarter of the supply at the slow corners,
       so the peaking half gives less amplitude per code than the main half and INL reaches
       2.09 LSB at ss_cold. The locked INL row is judged at tt only.
     - moderate
     - INL is printed at every corner by a stretch row of the project's own, and switch
       width is weighed against efficiency at ss_hot.
     - whole testbench stretch row inl_corners at every corner; row inl under mismatch
       at tt
   * - 13
     - Wider switches alone cannot buy the main-half budget: 1.9 times wider gives 21.1 %
       at code 31 at ss_hot, 3.1 times gives 132 mW at tt.
     - serious
     - A code-dependent compensation (a switched MIM on each drive rail of every enabled
       unit), a shorter dead time, and the peaking LO path stopped while the peaking array
       is idle. Wider gate drivers alone were tried and cost 4 points at code 31.
     - array testbench at every corner (Design failures, "AM-PM over the corners, array
       testbench"); rows efficiency_backoff and supply_power
   * - 14
     - A dead time with a 10 ps floor at ff_cold that tracks the poly resistor leaves 50 to
       60 ps at ss_cold, where the loop current moves the floating plates at full power.
     - serious
     - The dead time follows gate delays in the LO buffer's non-overlap stage, and the
       compensation takes up what stays code dependent.
     - unit testbench rows nonoverlap_min and nonoverlap_max; array testbench at ss_cold
   * - 15
     - An EVM table from the transistors applied to a model with flat phase counts the
       whole AM-PM as error: 8 degrees and a 0.3 dB amplitude error give -29.6 dB while
       both rows pass.
     - serious
     - The model carries the per-code phase of a block run of the array testbench, and a
       row of the project's own holds model against transistor phase to 2 degrees.
     - model testbench rows model_agreement and model_phase at every corner; evm row
   * - 16
     - With every bench in, about 24 whole-length runs at 13 minutes on 8 slots overrun the
       45-minute CI budget.
     - serious
     - The whole testbench keeps its 8-cycle code windows, and the model's comparison
       sweep holds 8 codes. The EVM's sweep takes 7 LO cycles a code, drops 5 as the
       whole testbench does and measures 2. At ss_cold it read code 8 within 0.003 dB and
       0.27 degree of the whole testbench, and every code within 0.009 dB and 0.32 degree
       (evm testbench alone against the CI run of 1879520). With 6 cycles a code and 4
       dropped it had read code 8 0.09 dB and 0.71 degree away (Design failures, "EVM
       sweep window too short at ss_cold"). The trim search runs whole as make trim, and
       CI holds the recorded code against its two neighbours. The model-moving fault is
       on the short model_blocks testbench (about 20 s a corner).
     - CI wall time recorded in the README at each landing
   * - 17
     - The model comparison from code 8 up had no code 8 or 9 in the sweep, so a 0.4 dB
       model error at code 8 would pass.
     - low
     - The whole testbench's sweep is 2, 8, 12, 16, 20, 24, 28, 31, 35, 39, 43, 47, 51, 55,
       59, 62, and the model's comparison sweep is 8, 16, 24, 31, 39, 47, 55, 62.
     - model testbench row model_agreement at every corner
   * - 18
     - A drive budget of 75 fF a unit side cannot hold today's 16 and 5.3 um switches: their
       gates, the gate inverters, the enable gate and the bottom-plate drains take about
       52 fF, which leaves 23 fF for wiring that is 50 fF drawn and 31 fF at best.
     - serious
     - The budget is a table of nodes, at most 90 fF a unit side, with f_sw at least
       7.5 GHz. The rebuilt unit (one drive rail a side, an enable NAND2, ratioed sensing
       gates and fan-out-4 gate inverters) reads 166.6 to 169.3 fF drawn, and those rows
       stand unmet in signoff/pending with their analysis (Design failures, "Drawn ratioed
       unit over its capacitance budget").
     - drive testbench rows drive_capacitance, drive_capacitance_idle and
       switching_frequency; whole testbench row efficiency_backoff at every corner
   * - 19
     - A 60 ps switch-gate edge at ss_hot is out of reach at a fan-out of 4, and a dead time
       between the drive rails cannot hold 10 to 60 ps with such edges over the corners.
     - serious
     - Transition budget 110 ps at every corner. The LO buffer makes one rail a side with
       no dead time, and each unit takes its non-overlap from the opposite switch gate with
       two-input gates. The rail dead time row went with the rails it measured; the
       non-overlap rows judge the switch gates themselves.
     - drive testbench row gate_transition; unit testbench rows nonoverlap_min,
       nonoverlap_min_hot and nonoverlap_max
   * - 20
     - The Miller load of enabled gate inputs has the right sign but a tenth of the size the
       AM-PM needs, and rail capacitors large enough cost about 3.3 mW a path at ss_hot.
     - serious
     - The compensation is a block of its own ahead of each LO buffer (foudra_phase_comp):
       an inverter into MIM capacitors switched by that array's segment enables, 0.45 to
       0.51 mW. The LO buffer's rails no longer change with the code, and its enable
       gate's rail device sits at vss so that its load does not change with en either.
     - array testbench rows array_ampm_main and array_ampm at every corner; drive testbench
       row phase_comp_power; phase_comp testbench rows; lo_buffer testbench row
       enable_delay_change
   * - 21
     - An LO path of 4.5 mW needs lighter rails than upper metal gives once the enable-gate
       inputs sit on them.
     - serious
     - LO path budget 5.5 mW at tt with at most 150 fF of wire a rail. The rails run on met5
       over the units, 135 to 140 fF extracted, and the LO path reads 3.48 mW at tt.
     - drive testbench row lo_path_power; extracted rail capacitance in Main array layout
   * - 22
     - Two of the planned CI cuts give nothing (the drive keeps its device count without the
       fixed inverters, and the code window cannot shrink), and the EVM and model sweeps
       would take CI to 85 to 123 minutes at 25 minutes a whole-length run.
     - serious
     - The CI budget is a table of measured jobs. The trim search in CI is now four short
       static runs and one 16-code sweep, in two ngspice sessions at once. Under signoff's
       start-up file ngspice read and expanded the whole circuit in about 20 s (a trim
       search, ``rusage all``), so a run's time is its transient, most of it spent loading
       the kit's devices. The whole run is cut at that source, the count of kit device
       instances: the decoder's gate netlist runs in co-simulation (Verilator) with its
       enable drivers still transistors, and each drawn array holds 1116 extracted
       instances instead of 1426 (two-finger PMOS and one-finger NMOS switches, no fixed
       inverters or compensation capacitors in the units). The model's sweep holds 8 codes
       and the EVM's windows are 7 LO cycles a code (case 16). CI's time is recorded in the
       README.
     - CI wall time recorded in the README at each landing
   * - 23
     - A steady-state trim search repeats itself, but a bias that the full search and CI's
       check share passes trim_recorded unseen: 0.1 degree between the code-31 run and the
       code-35 runs picks the wrong neighbour.
     - moderate
     - Each static run reads its last two 4-cycle windows and prints their difference,
       which must stay under 0.02 degree. A shared bias of another kind was found and
       removed: at 20 ps time steps the step at a trim code moved by up to 0.11 degree
       against 5 ps, so the static runs take 5 ps steps.
     - trim testbench, rows trim_settling and trim_recorded
   * - 24
     - The datasheet gave trim code 5 where 0 is recorded, omitted that code 0 ends the
       trim range, and omitted that each corner builds its own EVM table.
     - minor
     - Corrected in the datasheet.
     - none, a document
   * - 25
     - CI on a clean clone took 135.7 minutes, over its limit of 120, and the model's
       phase missed its row by 1.4 to 2.4 degrees at every code for a cause not analysed.
     - serious
     - The decoder's XSPICE devices had lowered the simulator's truncation tolerance to 1
       in the whole-circuit decks alone. Every deck with the decoder holds it at 7, with
       steps of at most 10 ps, within 0.03 degree of 5 ps steps in the array testbench.
     - model testbench, row model_phase at every corner; tests of the written decks; CI
       wall time in the README

A reading of the switch drive after both arrays were drawn added cases 18 to 23, with hand
arithmetic from the kit's gate and drain capacitances and no circuit simulation. Cases 18 to
21 bear on the rebuilt switch drive, cases 22 and 23 on the CI time and the trim search.
Case 25 came from a CI run that did not finish within its limit, and from the model_phase
row.
