Written by ``scripts/spec_rows.py`` from the the CI run of commit 33f8c82. A value range gives the lowest
and highest value of the corner's runs (two input duties, or the mismatch samples).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - View
     - Status
   * - prbs_typical
     - <= 0 bits
     - 0
     -
     -
     - schematics, extracted pi_blend
     - passed
   * - prbs_corners
     - <= 0 bits
     - 0
     - 0
     - 0
     - schematics, extracted pi_blend
     - passed
   * - prbs_bits
     - >= 254 bits
     - 264.0
     - 264.0
     - 264.0
     - schematics, extracted pi_blend
     - passed
   * - eye_width
     - >= 0.5 UI
     - 0.841
     - 0.789
     - 0.864
     - schematics, extracted pi_blend
     - passed
   * - eye_height
     - >= 100 mV
     - 367.9
     - 390.6
     - 352.2
     - schematics, extracted pi_blend
     - passed
   * - energy
     - <= 15 pJ/bit
     - 4.058
     -
     -
     - schematics, extracted pi_blend
     - passed
   * - energy_stretch
     - <= 10 pJ/bit
     - 4.058
     -
     -
     - schematics, extracted pi_blend
     - stretch
   * - model_height_agreement
     - <= 20 %
     - 2.631
     - 2.176
     - 0.948
     - schematics, extracted pi_blend
     - passed
   * - model_width_agreement
     - <= 20 %
     - 0.169
     - 0.633
     - 1.196
     - schematics, extracted pi_blend
     - passed
   * - shift_period_max
     - <= 1047 ps
     - 1,039.6
     - 1,044.2
     - 1,041.0
     - schematics, extracted pi_blend
     - passed
   * - shift_period_min
     - >= 953 ps
     - 957.2
     - 957.4
     - 958.3
     - schematics, extracted pi_blend
     - passed
   * - shift_pulse_min
     - >= 400 ps
     - 454.9
     - 446.6
     - 456.2
     - schematics, extracted pi_blend
     - passed
   * - pi_inl
     - <= 45 ps
     - 6.96
     - 6.9
     - 5.4
     - schematics, extracted pi_blend
     - passed
   * - pi_step
     - >= 0 ps
     - 21.80
     - 22.58
     - 24.06
     - schematics, extracted pi_blend
     - passed
   * - pi_inl_mismatch, 10 samples
     - <= 45 ps
     - 11.29 to 19.81
     -
     -
     - schematics, extracted pi_blend
     - passed
   * - pi_step_mismatch, 10 samples
     - >= 0 ps
     - 16.95 to 23.71
     -
     -
     - schematics, extracted pi_blend
     - passed
   * - model_opening
     - >= 0.2 UI
     - 0.549
     - 0.445
     - 0.615
     - model from block runs
     - passed
   * - model_data_margin
     - >= 0.06 UI
     - 0.203
     - 0.131
     - 0.255
     - model from block runs
     - passed
   * - model_lock
     - <= 2000 UI
     - 656.0
     - 752.0
     - 264.0
     - model from block runs
     - stretch
   * - logic_failures
     - <= 0 cases
     - 0
     -
     -
     - RTL on the model
     - passed
   * - logic_cases
     - >= 6 cases
     - 8
     -
     -
     - RTL on the model
     - passed
   * - logic_reset
     - <= 0 outputs
     - 0
     -
     -
     - RTL on the model
     - passed
   * - flow_violations
     - <= 0 markers
     - 0
     -
     -
     - routed netlist
     - passed
   * - setup_slack_slow
     - >= 0 ns
     - 0.025
     -
     -
     - routed netlist
     - passed
   * - hold_slack_slow
     - >= 0 ns
     - 0.205
     -
     -
     - routed netlist
     - passed
   * - setup_slack_fast
     - >= 0 ns
     - 0.827
     -
     -
     - routed netlist
     - passed
   * - hold_slack_fast
     - >= 0 ns
     - 0.0556
     -
     -
     - routed netlist
     - passed
   * - return_loss
     - >= 10 dB
     - 21.12
     - 19.68
     - 20.70
     - schematics
     - passed
   * - ctle_peaking
     - >= 11 dB
     - 13.43
     - 13.78
     - 12.49
     - schematics
     - passed
   * - slicer_offset, 30 samples, judged on their 3sigma
     - >= -25, <= 25 mV
     - -12.19 to 10.55
     -
     -
     - schematics
     - stretch
   * - lane_vote_direction
     - <= 0 checks
     - 0
     - 0
     - 0
     - schematics, extracted pi_blend
     - passed
   * - lane_vote_words
     - >= 1 words
     - 3
     - 3
     - 3
     - schematics, extracted pi_blend
     - passed
   * - pi_step_max
     - <= 47 ps
     - 40.51
     - 43.45
     - 40.44
     - schematics, extracted pi_blend
     - passed
   * - pi_duty_ckd
     - >= 49, <= 51 %
     - 50.14
     - 49.55
     - 49.98
     - schematics, extracted pi_blend
     - open, pending
   * - pi_duty_cke
     - >= 49, <= 51 %
     - 49.61
     - 48.92
     - 49.47
     - schematics, extracted pi_blend
     - open, pending
   * - pi_duty_ckd_mismatch, 10 samples
     - >= 49, <= 51 %
     - 48.66 to 51.00
     -
     -
     - schematics, extracted pi_blend
     - open, pending
   * - pi_duty_cke_mismatch, 10 samples
     - >= 49, <= 51 %
     - 48.77 to 51.48
     -
     -
     - schematics, extracted pi_blend
     - open, pending
   * - pi_half_phase_ckd
     - >= -10, <= 10 ps
     - -8.12
     - -23.73
     - -8.53
     - schematics, extracted pi_blend
     - open, pending
   * - pi_half_phase_cke
     - >= -10, <= 10 ps
     - -5.72
     - -17.89
     - -7.64
     - schematics, extracted pi_blend
     - open, pending
   * - pi_half_phase_ckd_mismatch, 10 samples
     - >= -10, <= 10 ps
     - -39.26 to 21.22
     -
     -
     - schematics, extracted pi_blend
     - open, pending
   * - pi_half_phase_cke_mismatch, 10 samples
     - >= -10, <= 10 ps
     - -33.88 to 45.82
     -
     -
     - schematics, extracted pi_blend
     - open, pending
   * - shift_sel_move_min
     - >= 570 ps
     - 634.1
     - 769.8
     - 604.2
     - schematics, extracted pi_blend
     - passed
   * - shift_sel_move_max
     - <= 930 ps
     - 768.5
     - 903.3
     - 717.5
     - schematics, extracted pi_blend
     - passed
   * - shift_mux_move_min
     - >= 570 ps
     - 735.1
     - 810.9
     - 679.2
     - schematics, extracted pi_blend
     - passed
   * - shift_mux_move_max
     - <= 930 ps
     - 782.2
     - 888.5
     - 729.0
     - schematics, extracted pi_blend
     - passed
   * - retime_resolution
     - >= 36
     - 25.10
     - 15.52
     - 37.85
     - schematics
     - open, pending
   * - retime_bus_setup
     - >= 100 ps
     - 1,280.8
     - 371.3
     - 1,787.4
     - schematics
     - passed
   * - retime_bus_hold
     - >= 100 ps
     - 941.9
     - 1,376.2
     - 833.6
     - schematics
     - passed
   * - retime_enable_setup
     - >= 200 ps
     - 514.1
     - 316.3
     - 606.6
     - schematics
     - passed
   * - retime_enable_hold
     - >= 200 ps
     - 408.8
     - 646.6
     - 341.1
     - schematics
     - passed
   * - clock_driver_duty_ck
     - >= 49, <= 51 %
     - 49.30 to 50.16
     - 48.99 to 49.83
     - 49.11 to 50.17
     - schematics
     - open, pending
   * - clock_driver_duty_ckb
     - >= 49, <= 51 %
     - 49.53 to 50.47
     - 48.93 to 49.83
     - 49.72 to 50.88
     - schematics
     - open, pending
   * - clock_driver_duty_ck_mismatch, 10 samples
     - >= 49, <= 51 %
     - 49.02 to 50.67
     -
     -
     - schematics
     - open, pending
   * - clock_driver_duty_ckb_mismatch, 10 samples
     - >= 49, <= 51 %
     - 49.14 to 50.76
     -
     -
     - schematics
     - open, pending
   * - clock_driver_settle
     - <= 30 ns
     - 23.14
     - 28.81
     - 23.99
     - schematics
     - passed
   * - clock_driver_step
     - <= 0.2 %
     - 0.033
     - 0.063
     - 0.058
     - schematics
     - passed
   * - clock_driver_tail_margin
     - >= 0 mV
     - 50.66 to 52.64
     - 24.02 to 25.63
     - 81.72 to 84.63
     - schematics
     - passed
   * - deser_f0_setup
     - >= 100 ps
     - 337.5
     - 277.5
     - 378.2
     - schematics
     - passed
   * - deser_f0_hold
     - >= 100 ps
     - 651.7
     - 703.4
     - 612.5
     - schematics
     - passed
   * - deser_s1_setup
     - >= 100 ps
     - 253.7
     - 160.9
     - 312.6
     - schematics
     - passed
   * - deser_s1_hold
     - >= 100 ps
     - 210.6
     - 259.9
     - 164.8
     - schematics
     - passed
   * - deser_shift_setup
     - >= 100 ps
     - 732.3
     - 642.4
     - 791.2
     - schematics
     - passed
   * - deser_shift_hold
     - >= 100 ps
     - 179.4
     - 207.2
     - 151.0
     - schematics
     - passed
   * - deser_load_setup
     - >= 100 ps
     - 488.9
     - 493.7
     - 484.3
     - schematics
     - passed
   * - deser_load_hold
     - >= 100 ps
     - 358.3
     - 306.3
     - 395.7
     - schematics
     - passed
   * - ctle_peaking_ff_hot, temp 105 and vdd 1.14
     - >= 11 dB
     -
     -
     - 11.87
     - schematics
     - passed
   * - blend_inl
     - <= 20 ps
     - 5.7
     - 8.15
     - 8.92
     - extracted pi_blend
     - passed
