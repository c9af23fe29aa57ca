Foudra datasheet
================

Foudra is a 900 MHz voltage-mode Doherty switched-capacitor power amplifier for SKY130. A
6-bit amplitude control word (ACW) sets the output amplitude in 62 steps. Codes 1 to 31
enable the units of the main array and codes 32 to 62 those of the peaking array, whose
voltage adds in series with the main array's in two transformers, so that the main array's
load halves at full power and the efficiency peaks again at code 31 (6 dB back-off). The
macro holds the LO gates, the delay lines, the phase compensation, the LO buffers, the two
drawn capacitor arrays and the decoder. The transformers and the output match lie outside it.

Pins
----

============= ========= ===========================================================================
Pin           Direction Function
============= ========= ===========================================================================
lo_in         input     LO, a 0 to vdd square wave at 900 MHz
acw[5:0]      input     amplitude control word, 0 to 62; 63 is taken as 62
bb_clk        input     baseband clock, f_LO / 8 (112.5 MHz); acw is registered on its rising edge
rst_n         input     asynchronous reset, active low; clears every enable and stops the peaking LO path
trim[2:0]     input     peaking delay line trim code, set once in production (Trim)
main_p/main_m output    top plates of the main array, sides p and m
peak_p/peak_m output    top plates of the peaking array, sides p and m
vdd           supply    LO gates, delay lines, phase compensation, LO buffers and arrays
vddd          supply    decoder and enable drivers
vss           supply    ground
============= ========= ===========================================================================

Operating conditions
--------------------

======================== ==================================================================
Quantity                 Range
======================== ==================================================================
vdd, vddd                1.62 to 1.98 V
Temperature              -40 to 85 C
LO                       900 MHz, 0 to vdd, 50 ps edges, from 50 ohm
bb_clk                   f_LO / 8, 0 to vddd
Load                     the output network below into 50 ohm
======================== ==================================================================

Results
-------

The table gives every row of the sign-off configuration at the four corners (tt: 1.8 V,
27 C; ss_cold: ss, 1.62 V, -40 C; ss_hot: ss, 1.62 V, 85 C; ff_cold: ff, 1.98 V, -40 C,
with the passives at the matching extreme). The column From says whether a figure comes
from the model, a schematic, or transistors with the drawn arrays extracted
(capacitance only). A whole-circuit figure holds every analog block as transistors from its
schematic beside the extracted arrays, and the decoder's synthesised netlist in
co-simulation with its enable drivers as transistors. The trim code is 0 at every
corner. A row marked missed stands in ``signoff/pending`` with its best figure and its
reason. The switch drive is rebuilt (one drive rail a side, break-before-make at each
switch, a phase compensation block ahead of each LO buffer), but its drawn units switch
about 169 fF a unit side against a budget of 90 fF, so both efficiency rows miss (full
power is met at ff_cold alone), the AM-PM rows miss at the slow corners, and the drive's
own rows (capacitance, gate edges, f_sw) and the non-overlap limits at ss_cold and at
ff_cold and 85 C miss with them. The output power is met at every corner. The INL under
mismatch misses by 0.073 LSB in one of six samples, and the model's phase by 0.18 and 0.38
degree at tt and ff_cold.

.. include:: datasheet_results.rst

Model
-----

The real-number model (``model/foudra_model.sv``) returns the output amplitude and phase at
each ACW code. Each array side is a voltage source of 2 vdd / pi times the enabled share of
its switched admittance, behind that admittance and the top plate's stray admittance. The
switched admittance averages the side's PMOS and NMOS halves of the period, and the idle
units hold their bottom plates low. The output network is its impedance matrix at 900 MHz
seen from the four top plates with the 50 ohm load in place. A complex factor per array
code, taken from static runs of the array testbench at codes 2, 10, 20, 31, 35, 43, 52 and
62 and interpolated between them, carries what the linear part leaves out: the AM-PM of the
switching transient and the compression of the slow corners. Every parameter comes from
block runs at the same corner (``scripts/model.py``), and none from the whole-circuit sweep
that the model is compared with. The model bench runs its own whole-circuit sweep of codes
8, 16, 24, 31, 39, 47, 55 and 62 and reports the largest amplitude and phase difference from
code 8 up (rows model_agreement and model_phase in the results above). The block runs and
the sweep take the same truncation tolerance and steps of at most 10 ps (Design failures,
"Whole circuit at another truncation tolerance"). In the CI run of 374c3fc the model
followed the transistors within 0.008 to 0.049 dB and 0.11 to 0.72 degree over the four
corners, the largest of both at ss_cold.

The EVM bench builds the memoryless AM-AM and AM-PM lookup table from its own 16-code
whole-circuit sweep, predistorts a seeded 5 MHz 64-QAM OFDM (300 subcarriers of 15 kHz, 40
symbols, clipped to 8 dB PAPR), quantises it to the ACW, applies the model with an ideal
phase path and no device noise, and measures the EVM on the data subcarriers after one
complex gain fit (``scripts/evm.py``). The same chain with the table's own interpolation in
place of the model reads -38.7 to -38.8 dB, the floor set by clipping and quantisation. The
table is built at each corner from that corner's own sweep, and the evm row's figures hold
only for such a table: a table built at tt and held at ss_cold fails the limit of -30 dB
there. In runs of the evm bench on commit 2f697aa at tt and at ss_cold (``signoff sim``,
2026-12-23, both arrays extracted), which read -38.65 and -38.27 dB each with its own
table, the tt table through the ss_cold model read -26.97 dB (``scripts/evm.py`` on the two
runs' tables).

Trim
----

The skew between the main and the peaking LO path is trimmed once, at the typical corner,
by the 3-bit delay line in the peaking path. The main path holds an identical delay line at
code 4, so that both paths track over the corners. The trim code is the one whose phase
step from code 31 to code 35 is smallest, because the peaking array starts at code 32 and a
skew shows as a step there. You run the search with::

    make trim

It simulates the whole circuit with the drawn arrays at tt, once at code 31 and once at
code 35 for each trim code, each in a static run of its own that settles to 0.02 degree,
and writes the best code into ``params/trim.spice``. The code recorded now is 0. In the
``make trim`` run that recorded it (2026-12-22, whole circuit with both arrays extracted,
at tt) every trim code left the peaking path late, with phase steps from code 31 to code 35
of +0.301, +0.559, +0.792, +0.984, +1.178, +1.324, +1.457 and +1.573 degree for codes 0 to
7, so code 0 is the end of the range, and a die whose peaking path is later still has no
code left to correct it. The code is then held at every corner. On silicon the same
procedure applies with a measured phase step: step the ACW between 31 and 35 at each trim
code and keep the code with the smallest phase change at the output.

Integration
-----------

Supplies
    vdd carries the LO paths and the arrays, 108.2 mW at code 62 at tt (whole testbench,
    CI run of 76c40d0), and must be
    decoupled close to the arrays, which draw their charge at the LO edges. vddd carries
    only the decoder and the enable drivers. Both use the same range.

LO input
    lo_in takes a 0 to vdd square wave. It loads the source with the two LO gates, each
    17.0 to 18.9 fF over the corners (the charge of a rising edge over vdd, lo_gate
    testbench, CI run of 76c40d0), and the testbenches feed it through 50 ohm with 50 ps
    edges. A sine LO needs a squaring stage ahead of the macro.

Output network
    The output network is not drawn in the core. It is two transformers of coupling 0.75
    with a Q of 10 a winding at 900 MHz: 26 nH primaries, each joining one side of the main
    array in series with the opposite side of the peaking array (main_p to peak_m, peak_p
    to main_m), and 3 nH secondaries in series with a 5.2 pF capacitor into 50 ohm. The
    array capacitance of 2.1 to 2.8 pF a side over the corners (2.4 pF at tt, model_blocks
    testbench on the extracted array, CI run of 76c40d0) resonates the primaries, so the network must keep these values. main_p and peak_p each need a DC path to ground of about 20 kohm.

bb_clk and reset
    The ACW is registered on the rising edge of bb_clk, and the new enables reach the
    arrays within that period. Change acw away from the rising edge. The decoder's flow
    gives acw and rst_n up to 4.4 ns of input delay and the enables 4.4 ns of output
    delay. rst_n clears the enables at once and must be released between rising edges,
    and the flow times its recovery and removal. The peaking LO path stops while no
    peaking unit is enabled and restarts with whole pulses.

Plots
-----

The plots and the results table are made by ``scripts/datasheet_plots.py`` and
``scripts/results_table.py`` from the output folder of a sign-off run::

    make datasheet DATASHEET_RUN=build/signoff/foudra DATASHEET_LABEL="CI run of <commit>"

.. image:: output_codes.png
   :width: 70%

.. image:: efficiency_backoff.png
   :width: 70%

.. image:: evm_constellation.png
   :width: 50%
