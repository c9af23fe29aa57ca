.. Written by scripts/results_table.py from the output folder of a sign-off run; do not edit.

Figures from the CI run of 374c3fc.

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
     - 15.405
     - 13.491
     - 13.45
     - 16.727
     - transistors, whole circuit, both arrays extracted
     - met
   * - efficiency_full
     - at least 30 %
     - 29.756
     - 26.302
     - 25.631
     - 31.257
     - transistors, whole circuit, both arrays extracted
     - missed
   * - efficiency_backoff
     - at least 22 %
     - 20.09
     - 18.534
     - 17.392
     - 21.216
     - transistors, whole circuit, both arrays extracted
     - missed
   * - efficiency_backoff_stretch
     - at least 28 %
     - 20.09
     -
     -
     -
     - transistors, whole circuit, both arrays extracted
     - stretch, gates nothing
   * - supply_power
     - at most 120 mW
     - 116.67
     -
     -
     -
     - transistors, whole circuit, both arrays extracted
     - met
   * - inl
     - at most 1 LSB
     - 0.94134 to 1.0676 over 6 samples
     -
     -
     -
     - transistors, whole circuit, both arrays extracted
     - missed
   * - ampm
     - at most 8 deg
     - 4.7906
     - 15.764
     - 12.099
     - 1.09
     - transistors, whole circuit, both arrays extracted
     - missed
   * - ampm_untrimmed
     - printed
     - 9.2124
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
     - 0.012216
     - 0.049451
     - 0.0080688
     - 0.0087881
     - model against transistors, both arrays extracted
     - met
   * - evm
     - at most -30 dB
     - -38.773
     - -38.325
     - -38.605
     - -38.747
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
     - 163.21
     - 241.12
     - 231.96
     - 126.41
     - schematic
     - met
   * - delay_line_monotonic
     - at least 1 ps
     - 3.477
     - 3.7934
     - 4.7263
     - 2.4009
     - schematic
     - met
   * - delay_line_lsb
     - at most 8 ps
     - 7.6279
     -
     -
     -
     - schematic
     - met
   * - delay_line_duty_low
     - at least 48 %
     - 50.059
     - 49.902
     - 48.818
     - 50.586
     - schematic
     - met
   * - delay_line_duty_high
     - at most 52 %
     - 50.093
     - 51.538
     - 49.374
     - 50.984
     - schematic
     - met
   * - delay_line_swing
     - at least 90 %
     - 99.986
     - 99.914
     - 99.821
     - 99.999
     - schematic
     - met
   * - phase_comp_monotonic
     - at least 0 ps
     - 3.179
     - 5.722
     - 5.406
     - 1.726
     - schematic
     - met
   * - phase_comp_duty_0
     - -1 to 1 %
     - -0.20826
     - -0.45666
     - -0.50373
     - 0.31095
     - schematic
     - met
   * - phase_comp_duty_31
     - -1 to 1 %
     - -0.28548
     - 0.7119
     - -0.44532
     - 0.34173
     - schematic
     - met
   * - antiphase_skew
     - at most 5 ps
     - 1.707
     - 2.072
     - 3.281
     - 0.152
     - schematic
     - met
   * - enable_delay_change
     - at most 2 ps
     - 0.201
     - 0.257
     - 0.216
     - 0.267
     - schematic
     - met
   * - nonoverlap_min
     - at least 10 ps
     - 22.589
     - 78.805
     - 22.645
     - 25.045
     - transistors, extracted array
     - met
   * - nonoverlap_min_hot
     - at least 10 ps
     -
     -
     -
     - 3.311 (temp=85)
     - transistors, extracted array
     - missed
   * - nonoverlap_max
     - at most 60 ps
     - 61.657
     - 110.24
     - 100.3
     - 39.897
     - transistors, extracted array
     - missed
   * - switch_resistance
     - at most 10 ohm
     - 7.4475
     - 9.1403
     - 9.1572
     - 6.2059
     - transistors, extracted array
     - met
   * - drive_capacitance
     - at most 90 fF
     - 169.27
     -
     -
     -
     - transistors, extracted array
     - missed
   * - drive_capacitance_idle
     - at most 10 fF
     - 0.0018281
     -
     -
     -
     - transistors, extracted array
     - met
   * - lo_path_power
     - at most 5.5 mW
     - 3.4824
     -
     -
     -
     - transistors, extracted array
     - met
   * - phase_comp_power
     - at most 0.5 mW
     - 0.49038
     -
     -
     -
     - transistors, extracted array
     - met
   * - gate_transition
     - at most 110 ps
     - 110.16
     - 148.12
     - 146.37
     - 88.094
     - transistors, extracted array
     - missed
   * - switching_frequency
     - at least 7.5 GHz
     - 4.8168
     -
     -
     -
     - transistors, extracted array
     - missed
   * - lo_gate_pulse_min
     - at least 90 %
     - 99.923
     - 99.228
     - 98.95
     - 99.539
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
     - -0.52029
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
     - 16.96
     - 18.139
     - 18.938
     - schematic
     - met
   * - lo_gate_stopped_current
     - at most 1000 nA
     - 47.59
     - 44.936
     - 66.882
     - 32.858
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
     - 2.6981
     - 9.9949
     - 6.5983
     - 0.64458
     - transistors, both arrays extracted
     - missed
   * - array_ampm
     - at most 8 deg
     - 4.7918
     - 15.668
     - 11.995
     - 1.0596
     - transistors, both arrays extracted
     - missed
   * - inl_corners
     - at most 1 LSB
     - 0.99402
     - 1.92
     - 1.355
     - 0.90743
     - transistors, whole circuit, both arrays extracted
     - stretch, gates nothing
   * - model_static_inl
     - at most 1 LSB
     - 0.33437
     - 0.59208
     - 0.27631
     - 0.46173
     - model, from the extracted array
     - met
   * - model_phase
     - at most 2 deg
     - 0.12156
     - 0.72237
     - 0.52321
     - 0.11293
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
     - 0.0012811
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
