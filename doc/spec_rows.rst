Written by ``scripts/spec_rows.py`` from the CI run of commit 15323a6. A value range gives the lowest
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
     - 0.839
     - 0.784
     - 0.866
     - schematics, extracted pi_blend
     - passed
   * - eye_height
     - >= 100 mV
     - 367.2
     - 391.6
     - 350.3
     - schematics, extracted pi_blend
     - passed
   * - energy
     - <= 15 pJ/bit
     - 4.024
     -
     -
     - schematics, extracted pi_blend
     - passed
   * - energy_stretch
     - <= 10 pJ/bit
     - 4.024
     -
     -
     - schematics, extracted pi_blend
     - stretch
   * - model_height_agreement
     - <= 20 %
     - 2.445
     - 2.425
     - 0.404
     - schematics, extracted pi_blend
     - passed
   * - model_width_agreement
     - <= 20 %
     - 0.398
     - 1.29
     - 0.962
     - schematics, extracted pi_blend
     - passed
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
   * - model_opening
     - >= 0.2 UI
     - 0.567
     - 0.431
     - 0.628
     - model from block runs
     - passed
   * - model_data_margin
     - >= 0.06 UI
     - 0.243
     - 0.183
     - 0.288
     - model from block runs
     - passed
   * - model_lock
     - <= 2000 UI
     - 696.0
     - 184.0
     - 280.0
     - model from block runs
     - stretch
   * - pi_inl
     - <= 45 ps
     - 7.55
     - 11.83
     - 7.75
     - schematics, extracted pi_blend
     - passed
   * - pi_step
     - >= 0 ps
     - 19.71
     - 14.82
     - 20.89
     - schematics, extracted pi_blend
     - passed
   * - pi_inl_mismatch, 10 samples
     - <= 45 ps
     - 11.72 to 22.95
     -
     -
     - schematics, extracted pi_blend
     - passed
   * - pi_step_mismatch, 10 samples
     - >= 0 ps
     - 12.85 to 19.70
     -
     -
     - schematics, extracted pi_blend
     - passed
   * - shift_period_max
     - <= 1047 ps
     - 1,046.4
     - 1,054.6
     - 1,045.3
     - schematics, extracted pi_blend
     - open, pending
   * - shift_period_min
     - >= 953 ps
     - 963.4
     - 961.1
     - 961.4
     - schematics, extracted pi_blend
     - passed
   * - shift_pulse_min
     - >= 400 ps
     - 454.1
     - 437.9
     - 459.0
     - schematics, extracted pi_blend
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
     - 40.17
     - 48.43
     - 42.96
     - schematics, extracted pi_blend
     - open, pending
   * - pi_duty_ckd
     - >= 49, <= 51 %
     - 49.58
     - 46.89
     - 49.65
     - schematics, extracted pi_blend
     - open, pending
   * - pi_duty_cke
     - >= 49, <= 51 %
     - 49.32
     - 47.95
     - 49.50
     - schematics, extracted pi_blend
     - open, pending
   * - pi_duty_ckd_mismatch, 10 samples
     - >= 49, <= 51 %
     - 48.41 to 50.46
     -
     -
     - schematics, extracted pi_blend
     - open, pending
   * - pi_duty_cke_mismatch, 10 samples
     - >= 49, <= 51 %
     - 47.06 to 50.49
     -
     -
     - schematics, extracted pi_blend
     - open, pending
   * - shift_sel_move_min
     - >= 570 ps
     - 621.0
     - 749.2
     - 594.1
     - schematics, extracted pi_blend
     - passed
   * - shift_sel_move_max
     - <= 930 ps
     - 726.6
     - 889.3
     - 688.2
     - schematics, extracted pi_blend
     - passed
   * - shift_mux_move_min
     - >= 570 ps
     - 708.8
     - 766.2
     - 660.4
     - schematics, extracted pi_blend
     - passed
   * - shift_mux_move_max
     - <= 930 ps
     - 734.7
     - 861.7
     - 695.8
     - schematics, extracted pi_blend
     - passed
   * - retime_resolution
     - >= 36
     - 24.75
     - 15.71
     - 39.42
     - schematics
     - open, pending
   * - clock_driver_duty_ck
     - >= 49, <= 51 %
     - 49.50 to 50.06
     - 49.09 to 49.73
     - 49.21 to 50.12
     - schematics
     - passed
   * - clock_driver_duty_ckb
     - >= 49, <= 51 %
     - 49.53 to 50.36
     - 49.11 to 49.94
     - 49.72 to 50.81
     - schematics
     - passed
   * - clock_driver_duty_ck_mismatch, 10 samples
     - >= 49, <= 51 %
     - 49.43 to 50.61
     -
     -
     - schematics
     - passed
   * - clock_driver_duty_ckb_mismatch, 10 samples
     - >= 49, <= 51 %
     - 49.33 to 50.83
     -
     -
     - schematics
     - passed
   * - clock_driver_settle
     - <= 30 ns
     - 23.09
     - 29.29
     - 30.52
     - schematics
     - open, pending
   * - clock_driver_step
     - <= 0.2 %
     - 0.022
     - 0.081
     - 0.034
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
     - 642.5
     - 791.2
     - schematics
     - passed
   * - deser_shift_hold
     - >= 100 ps
     - 177.1
     - 207.0
     - 149.3
     - schematics
     - passed
   * - deser_load_setup
     - >= 100 ps
     - 461.3
     - 455.6
     - 463.5
     - schematics
     - passed
   * - deser_load_hold
     - >= 100 ps
     - 385.8
     - 344.3
     - 416.5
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
