.. Written by scripts/results_table.py from the output folder of a sign-off run; do not edit.

Figures from the CI run of 76c40d0 (.ci/run on a clean clone with an empty HOME, 2026-12-22).

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 10 10 10 18 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - From
     - Status
   * - pout
     - at least 13 dBm
     - 15.199
     - 12.285
     - 12.695
     - 16.544
     - transistors, whole circuit, both arrays extracted
     - missed
   * - efficiency_full
     - at least 30 %
     - 30.602
     - 23.469
     - 24.399
     - 32.267
     - transistors, whole circuit, both arrays extracted
     - missed
   * - efficiency_backoff
     - at least 22 %
     - 20.655
     - 17.504
     - 17.078
     - 21.844
     - transistors, whole circuit, both arrays extracted
     - missed
   * - efficiency_backoff_stretch
     - at least 28 %
     - 20.655
     -
     -
     -
     - transistors, whole circuit, both arrays extracted
     - stretch, gates nothing
   * - supply_power
     - at most 120 mW
     - 108.19
     -
     -
     -
     - transistors, whole circuit, both arrays extracted
     - met
   * - inl
     - at most 1 LSB
     - 0.92102 to 1.0035 over 6 samples
     -
     -
     -
     - transistors, whole circuit, both arrays extracted
     - missed
   * - ampm
     - at most 8 deg
     - 21.195
     - 36.629
     - 32.109
     - 14.627
     - transistors, whole circuit, both arrays extracted
     - missed
   * - ampm_untrimmed
     - printed
     - 20.412
     -
     -
     -
     - transistors, whole circuit, both arrays extracted
     - stretch, gates nothing
   * - function_typical
     - at least 15
     - 15
     -
     -
     -
     - transistors, whole circuit, both arrays extracted
     - met
   * - function
     - at least 15
     - 15
     - 15
     - 15
     - 15
     - transistors, whole circuit, both arrays extracted
     - met
   * - model_agreement
     - at most 0.3 dB
     - 0.037154
     - 0.13473
     - 0.093539
     - 0.029163
     - model against transistors, both arrays extracted
     - met
   * - evm
     - at most -30 dB
     - -38.752
     - -38.291
     - -38.594
     - -38.665
     - model, table from transistors
     - met
   * - decoder_bench
     - at most 0
     - 0
     -
     -
     -
     - RTL in Icarus
     - met
   * - decoder_reset
     - at most 0
     - 0
     -
     -
     -
     - RTL in Icarus
     - met
   * - decoder_route
     - at most 0
     - 0
     -
     -
     -
     - routed layout, OpenROAD
     - met
   * - decoder_setup_slack
     - at least 0 ns
     - 0.9567
     -
     -
     -
     - routed layout, OpenROAD
     - met
   * - decoder_hold_slack
     - at least 0 ns
     - 0.3237
     -
     -
     -
     - routed layout, OpenROAD
     - met
   * - network_efficiency
     - at least 70 %
     - 72.855
     - 72.814
     - 72.83
     - 72.681
     - schematic (AC)
     - met
   * - network_detune
     - -25 to 25 deg
     - -5.6045
     - 8.3594
     - 8.3758
     - -21.84
     - schematic (AC)
     - met
   * - delay_line_max
     - at most 300 ps
     - 164.39
     - 242.43
     - 233.22
     - 127.33
     - schematic
     - met
   * - delay_line_monotonic
     - at least 1 ps
     - 3.4693
     - 3.779
     - 4.7447
     - 2.3973
     - schematic
     - met
   * - delay_line_lsb
     - at most 8 ps
     - 7.6536
     -
     -
     -
     - schematic
     - met
   * - delay_line_duty_low
     - at least 48 %
     - 50.053
     - 49.877
     - 48.841
     - 50.579
     - schematic
     - met
   * - delay_line_duty_high
     - at most 52 %
     - 50.103
     - 51.541
     - 49.371
     - 50.993
     - schematic
     - met
   * - delay_line_swing
     - at least 90 %
     - 99.974
     - 99.845
     - 99.777
     - 99.999
     - schematic
     - met
   * - antiphase_skew
     - at most 5 ps
     - 2.938
     - 7.742
     - 6.157
     - 2.41
     - schematic
     - missed
   * - enable_delay_change
     - at most 2 ps
     - 11.888
     - 24.771
     - 19.454
     - 7.152
     - schematic
     - missed
   * - rail_dead_time
     - at least 30 ps
     - 52.735
     - 81.068
     - 73.851
     - 39.5
     - schematic
     - met
   * - nonoverlap_min
     - at least 10 ps
     - 11.475
     - 58.292
     - 27.598
     - 4.447
     - transistors, extracted array
     - missed
   * - nonoverlap_min_hot
     - at least 10 ps
     -
     -
     -
     - -12.409 (temp=85)
     - transistors, extracted array
     - missed
   * - nonoverlap_max
     - at most 60 ps
     - 40.827
     - 120.14
     - 70.476
     - 32.061
     - transistors, extracted array
     - missed
   * - switch_resistance
     - at most 10 ohm
     - 7.6962
     - 9.4752
     - 9.4635
     - 6.4315
     - transistors, extracted array
     - met
   * - lo_gate_pulse_min
     - at least 90 %
     - 99.923
     - 99.228
     - 98.95
     - 99.538
     - schematic
     - met
   * - lo_gate_runts
     - at most 0 edges
     - 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - lo_gate_stray_pulses
     - at most 0 pulses
     - 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - lo_gate_pulses
     - at least 7 pulses
     - 7
     - 7
     - 7
     - 7
     - schematic
     - met
   * - lo_gate_duty_change
     - -1 to 1 %
     - -0.02682
     - 0.38295
     - -0.52038
     - 0.23859
     - schematic
     - met
   * - lo_gate_delay
     - at most 150 ps
     - 77.521
     - 109.55
     - 107.39
     - 57.086
     - schematic
     - met
   * - lo_gate_input_cap
     - at most 30 fF
     - 18.598
     - 16.961
     - 18.139
     - 18.938
     - schematic
     - met
   * - lo_gate_stopped_current
     - at most 1000 nA
     - 47.595
     - 44.935
     - 66.854
     - 32.875
     - schematic
     - met
   * - lo_gate_stopped_level
     - at most 50 mV
     - 2.8999
     - 2.6774
     - 3.2789
     - 2.589
     - schematic
     - met
   * - array_ampm_main
     - at most 4 deg
     - 13.274
     - 26.179
     - 21.11
     - 9.4331
     - transistors, both arrays extracted
     - missed
   * - array_ampm
     - at most 8 deg
     - 19.019
     - 35.911
     - 30.545
     - 12.072
     - transistors, both arrays extracted
     - missed
   * - inl_corners
     - at most 1 LSB
     - 0.95481
     - 3.9751
     - 2.4085
     - 0.70664
     - transistors, whole circuit, both arrays extracted
     - stretch, gates nothing
   * - model_static_inl
     - at most 1 LSB
     - 0.34413
     - 0.60801
     - 0.24825
     - 0.41224
     - model, from the extracted array
     - met
   * - model_phase
     - at most 2 deg
     - 0.75765
     - 0.58847
     - 0.51495
     - 0.78644
     - model against transistors, both arrays extracted
     - met
   * - trim_recorded
     - 0
     - 0
     -
     -
     -
     - transistors, whole circuit, both arrays extracted
     - met
   * - trim_settling
     - at most 0.02 deg
     - 0.00011202
     -
     -
     -
     - transistors, whole circuit, both arrays extracted
     - met
   * - decoder_reset_gates
     - at most 0
     - 0
     -
     -
     -
     - synthesised netlist in Icarus
     - met
