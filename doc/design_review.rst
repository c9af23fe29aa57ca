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
     - unit bench rows nonoverlap_min and nonoverlap_max at every corner; planted fault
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
       array from the extracted netlist under its own cell name, with the peaking array
       still schematic, and the trim and the run time are measured again.
     - not built yet: stands in the list of open items (main array layout)
   * - 10
     - The EVM lookup table would come from the model that it corrects, so the model's own
       errors cancel. A transistor phase step of 5 degrees above code 31 gives about
       -27 dB, which a table from the model does not show.
     - serious
     - The table is built from the transistor 16-code sweep at the same corner and applied
       to the model.
     - not built yet: stands in the list of open items (EVM testbench)

The readings found no fault in the NAND gating polarity, which drive is wide, the enable
coding, the decoder mapping with the code 63 clamp, the transformer polarity, the
cancellation of true and complement skew, the figure definitions, reset, a stuck LO, passive
corners against transistors, MIM mismatch against INL, and settling.
