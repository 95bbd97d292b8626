.. written by measure/characteristics.py from the clean-clone .ci/run of commit 6ae41db

Rows
~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Worst
     - Limit
     - Netlist
   * - residue_error
     - % FS
     - 0.02318
     - 0.01398
     - 0.01826
     - 0.02687
     - 0.02687
     - ≤ 0.1
     - extracted core and array
   * - dc_gain
     - dB
     - 86.26
     - 86.21
     - 80.92
     - 89.55
     - 80.92
     - ≥ 76
     - extracted core
   * - phase_margin
     - deg
     - 87.16
     - 87.2
     - 87.13
     - 87.31
     - 87.13
     - ≥ 55
     - extracted core and array
   * - cm_shift
     - mV
     - 7.554
     - 5.315
     - 6.108
     - 9.054
     - 9.054
     - ≤ 10
     - extracted core and array
   * - comparator_offset, sigma of the samples
     - mV
     - not run
     - 4.72
     - not run
     - not run
     - 4.72
     - ≤ 15
     - schematic
   * - noise, temp=85
     - mV rms
     - 0.1366
     - 0.129
     - 0.129
     - 0.1476
     - 0.1476
     - ≤ 0.15
     - extracted core and array
   * - power
     - mW
     - 0.5053
     - not run
     - not run
     - not run
     - 0.5053
     - ≤ 0.6
     - extracted core and array
   * - function_typical
     - % FS
     - 0.01752
     - not run
     - not run
     - not run
     - 0.01752
     - ≤ 0.1
     - extracted core and array
   * - function
     - % FS
     - 0.01752
     - 0.01058
     - 0.01542
     - 0.02141
     - 0.02141
     - ≤ 0.1
     - extracted core and array
   * - local_loops
     - deg
     - 69.48
     - 72.5
     - 70.51
     - 68.42
     - 68.42
     - ≥ 45
     - schematic core halves
   * - startup
     - % FS
     - 0.01677
     - 0.006672
     - 0.01756
     - 0.01321
     - 0.01756
     - ≤ 0.1
     - extracted core and array
   * - model_agreement
     - % FS
     - 0.01249
     - 0.02115
     - 0.01121
     - 0.01435
     - 0.02115
     - ≤ 0.03
     - model, against the extracted stage
   * - model_sndr (stretch)
     - dB
     - 59.51
     - 60.13
     - 59.32
     - 59.72
     - 59.32
     - ≥ 56
     - model, against the extracted stage
   * - residue_range (stretch), worst sample
     - mV
     - not run
     - 150
     - not run
     - not run
     - 150
     - ≤ 250
     - schematic
   * - switch_stress
     - of vdd
     - 0.9272
     - 0.9347
     - 0.9329
     - 0.9091
     - 0.9347
     - ≤ 1
     - extracted core and array
   * - dc_gain_fast_hot, temp=85 vdd=1.08
     - dB
     - not run
     - not run
     - not run
     - 81.59
     - 81.59
     - ≥ 76
     - extracted core
   * - select_decode
     - 1 = all
     - 1
     - 1
     - 1
     - 1
     - 1
     - ≥ 1
     - schematic
   * - cm_offset
     - mV
     - 9.477
     - 7.719
     - 2.459
     - 18.13
     - 18.13
     - ≤ 30
     - extracted core and array
   * - function_at_power
     - % FS
     - 0.009802
     - not run
     - not run
     - not run
     - 0.009802
     - ≤ 0.1
     - extracted core and array
   * - model_residue_error
     - % FS
     - 0.02217
     - 0.02098
     - 0.02612
     - 0.02397
     - 0.02612
     - ≤ 0.1
     - model, against the extracted stage
   * - amplify_gap
     - ns
     - 1.607
     - 2.077
     - 2.434
     - 1.091
     - 1.091
     - ≥ 0.8
     - extracted core and array
   * - amplify_gap_longest
     - ns
     - 1.609
     - 2.079
     - 2.437
     - 1.091
     - 2.437
     - ≤ 3
     - extracted core and array
   * - early_sample_lead
     - ns
     - 0.9201
     - 1.207
     - 1.4
     - 0.6266
     - 0.6266
     - ≥ 0.5
     - extracted core and array
   * - join_lead
     - ns
     - 0.8632
     - 1.136
     - 1.315
     - 0.585
     - 0.585
     - ≥ 0.3
     - extracted core and array
   * - join_lead_longest
     - ns
     - 0.8647
     - 1.137
     - 1.317
     - 0.5854
     - 1.317
     - ≤ 2
     - extracted core and array
   * - next_stage_lead
     - ns
     - 2.722
     - 3.67
     - 4.184
     - 1.817
     - 1.817
     - ≥ 0.5
     - extracted core and array

Model parameters
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - input_gain
     - 2.00004
     - 2.00003
     - 2.00003
     - 2.00004
   * - reference_gain
     - 1.00016
     - 1.00014
     - 1.00014
     - 1.00017
   * - feedback_factor
     - 0.292847
     - 0.295803
     - 0.295163
     - 0.288921
   * - open_loop_gain_lowest_db
     - 86.259
     - 86.2113
     - 80.9154
     - 89.5549
   * - open_loop_gain_centre_db
     - 86.9829
     - 87.3699
     - 83.4799
     - 90.2287
   * - gain_error_pct
     - -0.0135315
     - -0.0128861
     - -0.0211138
     - -0.00870249
   * - settling_tau_ns
     - 3.47871
     - 3.8414
     - 4.70778
     - 2.40307
   * - slew_rate_v_per_us
     - 59.2058
     - 56.0127
     - 45.0848
     - 82.1615
   * - amplify_time_ns
     - 47.4215
     - 46.6351
     - 46.0861
     - 48.2449
   * - offset_mv
     - -0.0418987
     - -0.039136
     - -0.028964
     - -0.0594771
   * - threshold_up_mv
     - 62.3438
     - 62.3438
     - 62.3438
     - 62.3438
   * - threshold_down_mv
     - -62.3438
     - -62.3438
     - -62.3438
     - -62.3438
   * - input_noise_mv
     - 0.124146
     - 0.103018
     - 0.128982
     - 0.117232
   * - residue_error_pct_fs
     - 0.0221741
     - 0.0209763
     - 0.02612
     - 0.0239662
   * - transistor_residue_error_pct_fs
     - 0.00968365
     - 0.0133687
     - 0.0161761
     - 0.0114275
   * - agreement_pct_fs
     - 0.0124905
     - 0.0211535
     - 0.0112117
     - 0.0143501
   * - sndr_db
     - 59.5096
     - 60.1274
     - 59.3217
     - 59.7219
