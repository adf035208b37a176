Crossings
=========

This file is written by ``scripts/crossings_table.py`` from the run of
``make crossings`` named below. Do not edit it by hand.

Each block's shortest bench ran once, on the schematic, at the crossings of
the operating ranges that the sign-off corners leave out, one ``signoff sim``
a corner. The slow and cold crossing (ss, 0 C, 1.7 V) is the sign-off corner
``ss_cold`` itself, so CI covers it. Rows that read mismatch samples were not
run here, and rows that set their own supply and temperature are left out of
the table. Each row's verdict at a corner is the one that ``signoff sim``
printed for it.


Run: make crossings at commit 390f6c8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ``ff_hot_low_supply``
     - ff, 1.7 V, 70 C, res and cap low
   * - ``ss_cold_passives_low``
     - ss, 1.7 V, 0 C, res and cap low
   * - ``ff_hot_passives_high``
     - ff, 1.9 V, 70 C, res and cap high

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ``ff_hot_low_supply``
     - ``ss_cold_passives_low``
     - ``ff_hot_passives_high``
   * - ``cell_phase_lag``
     - at least -1, at most 1
     - 0.6222
     - -0.5557
     - 0.8143
   * - ``regulation_gain_10k``
     - at least 100
     - 109.2 to 133.3
     - 146.4 to 164.3
     - 104.4 to 119.9
   * - ``buffer_linearity``
     - at most -60
     - -81.24
     - -75.05
     - -100.8
   * - ``replica_common_mode``
     - at most 0.5
     - 2.324 (missed)
     - 7.474 (missed)
     - 0.0869
   * - ``startup_preset``
     - at least 0.17, at most 0.23
     - 0.2129
     - 0.145 (missed)
     - 0.2227
   * - ``reset_length``
     - at least 4, at most 6
     - 5.693
     - 5.516
     - 5.427
   * - ``device_operating_points``
     - at most 0
     - 0
     - 0
     - 0
   * - ``sequencer_cells_reset``
     - at least 4.5, at most 5.5
     - 5
     - 5
     - 5
   * - ``sequencer_cells_fast``
     - at least 11.5, at most 12.5
     - 12
     - 12
     - 12
   * - ``sequencer_cells_range``
     - at least 11.5, at most 12.5
     - 12
     - 12
     - 12
   * - ``function_10k_typical``
     - at least -2, at most 2
     - -1.256
     - -0.0778
     - -0.12
   * - ``function_10k``
     - at least -2, at most 2
     - -1.256
     - -0.0778
     - -0.12
   * - ``function_1k_typical``
     - at least -2, at most 2
     - -1.321
     - 0.0425
     - -1.053
   * - ``function_1k``
     - at least -2, at most 2
     - -1.321
     - 0.0425
     - -1.053
   * - ``cutoff_10k``
     - at least -5, at most 5
     - -4.235
     - -0.3297
     - -0.528
   * - ``cutoff_1k``
     - at least -5, at most 5
     - -2.781
     - 1.772
     - -2.036
   * - ``magnitude_10k``
     - at most 0.5
     - 0.1985
     - 0.0653
     - 0.0921
   * - ``magnitude_1k``
     - at most 0.5
     - 0.204
     - 0.0665
     - 0.0922
   * - ``group_delay_10k``
     - at most 5
     - 0.9727
     - 0.7489
     - 0.9856
   * - ``group_delay_1k``
     - at most 5
     - 0.6205
     - 0.6962
     - 0.5815
   * - ``noise_10k``
     - at most 150
     - 146.3
     - 130.9
     - 133.3
   * - ``power_10k``
     - at most 50
     - 37.68
     - 35.19
     - 50.17 (missed)
   * - ``power_1k``
     - at most 50
     - 36.46
     - 34.1
     - 49.46
   * - ``settle_10k``
     - at most 40
     - 28
     - 22
     - 31
   * - ``settle_1k``
     - at most 40
     - 32
     - 30
     - 26
   * - ``phase_margin_regulation``
     - at least 55
     - 58.97 to 76.29
     - 62.09 to 77.37
     - 60.88 to 77.44
   * - ``phase_margin_common_mode``
     - at least 55
     - 64.21 to 85.26
     - 57.3 to 84.54
     - 65.06 to 85.3
   * - ``startup_settle``
     - at most 40
     - 29
     - 29
     - 31
   * - ``startup_common_mode``
     - at most 20
     - 8.94
     - 10.23
     - 7.35
   * - ``cmrr_10k`` (stretch)
     - at least 40
     - 219.8
     - 214.6
     - 234.4
   * - ``cmrr_1k`` (stretch)
     - at least 40
     - 242.1
     - 239.5
     - 226.2

``cm_loop`` has no row. Its run printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_hot_low_supply``
     - ``ss_cold_passives_low``
     - ``ff_hot_passives_high``
   * - ``pm_cm_b1_v150_dc_gain``
     - 3543
     - 3701
     - 3766
   * - ``pm_cm_b1_v150_deg``
     - 79.37
     - 80.82
     - 78.77
   * - ``pm_cm_b1_v150_unity_hz``
     - 3.659e+04
     - 3.869e+04
     - 3.861e+04
   * - ``pm_cm_b1_v200_dc_gain``
     - 3306
     - 3124
     - 3582
   * - ``pm_cm_b1_v200_deg``
     - 81.56
     - 82.52
     - 81.01
   * - ``pm_cm_b1_v200_unity_hz``
     - 3.606e+04
     - 3.793e+04
     - 3.836e+04
   * - ``pm_cm_b1_v300_dc_gain``
     - 913.7
     - 461.6
     - 1258
   * - ``pm_cm_b1_v300_deg``
     - 83.24
     - 83.19
     - 82.71
   * - ``pm_cm_b1_v300_unity_hz``
     - 3.365e+04
     - 3.415e+04
     - 3.647e+04
   * - ``pm_cm_b2_v150_dc_gain``
     - 7205
     - 7332
     - 7799
   * - ``pm_cm_b2_v150_deg``
     - 66.32
     - 69.16
     - 65.21
   * - ``pm_cm_b2_v150_unity_hz``
     - 8.392e+04
     - 8.976e+04
     - 8.798e+04
   * - ``pm_cm_b2_v200_dc_gain``
     - 5903
     - 4692
     - 6671
   * - ``pm_cm_b2_v200_deg``
     - 70.59
     - 72.65
     - 69.51
   * - ``pm_cm_b2_v200_unity_hz``
     - 8.436e+04
     - 8.917e+04
     - 8.913e+04
   * - ``pm_cm_b2_v300_dc_gain``
     - 942.8
     - 465.1
     - 1325
   * - ``pm_cm_b2_v300_deg``
     - 74.11
     - 73.99
     - 72.95
   * - ``pm_cm_b2_v300_unity_hz``
     - 7.962e+04
     - 8.072e+04
     - 8.612e+04
   * - ``pm_replica_v150_dc_gain``
     - 177.5
     - 194.7
     - 180.8
   * - ``pm_replica_v150_deg``
     - 68.8
     - 67.77
     - 72.63
   * - ``pm_replica_v150_unity_hz``
     - 4.317e+05
     - 5.402e+05
     - 3.531e+05
   * - ``pm_replica_v200_dc_gain``
     - 187
     - 202.2
     - 190.9
   * - ``pm_replica_v200_deg``
     - 70.27
     - 69.26
     - 73.85
   * - ``pm_replica_v200_unity_hz``
     - 4.566e+05
     - 5.649e+05
     - 3.734e+05
   * - ``pm_replica_v300_dc_gain``
     - 193.5
     - 151.3
     - 199.7
   * - ``pm_replica_v300_deg``
     - 72.08
     - 77.29
     - 75.22
   * - ``pm_replica_v300_unity_hz``
     - 4.795e+05
     - 4.265e+05
     - 3.943e+05
   * - ``raw_phase``
     - -100.6
     - -99.18
     - -101.2

``gm_loop`` has no row. Its run printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_hot_low_supply``
     - ``ss_cold_passives_low``
     - ``ff_hot_passives_high``
   * - ``loop_gain_10k_v150``
     - 97.9
     - 126.7
     - 90.05
   * - ``loop_gain_10k_v200``
     - 109.8
     - 133.2
     - 98.24
   * - ``loop_gain_10k_v300``
     - 118.6
     - 139.7
     - 105.1
   * - ``pm_deg_v150``
     - 61.64
     - 67.58
     - 64.81
   * - ``pm_deg_v200``
     - 68.65
     - 76.88
     - 71.31
   * - ``pm_deg_v300``
     - 81.75
     - 69.08
     - 82.02
   * - ``raw_phase_u``
     - -118.4
     - -112.4
     - -115.2
   * - ``unity_hz_v150``
     - 5.938e+05
     - 8.048e+05
     - 5.18e+05
   * - ``unity_hz_v200``
     - 6.803e+05
     - 9.657e+05
     - 5.809e+05
   * - ``unity_hz_v300``
     - 8.307e+05
     - 2.398e+06
     - 6.676e+05

``biquad_ac`` has no row. Its run printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_hot_low_supply``
     - ``ss_cold_passives_low``
     - ``ff_hot_passives_high``
   * - ``bq1_10k_dc_gain``
     - 1
     - 0.9995
     - 1
   * - ``bq1_10k_f0_err_pct``
     - -6.279
     - 22.18
     - -20.26
   * - ``bq1_10k_f0_hz``
     - 1.008e+04
     - 1.314e+04
     - 8575
   * - ``bq1_10k_q``
     - 0.5559
     - 0.5564
     - 0.556
   * - ``bq1_10k_q_err_pct``
     - -0.2507
     - -0.1628
     - -0.2356
   * - ``bq1_1k_dc_gain``
     - 1
     - 0.9995
     - 1
   * - ``bq1_1k_f0_err_pct``
     - -3.504
     - 26.6
     - -23.41
   * - ``bq1_1k_f0_hz``
     - 1038
     - 1361
     - 823.6
   * - ``bq1_1k_q``
     - 0.5576
     - 0.5579
     - 0.5575
   * - ``bq1_1k_q_err_pct``
     - 0.056
     - 0.1009
     - 0.04478
   * - ``bq2_10k_dc_gain``
     - 1
     - 0.9995
     - 1
   * - ``bq2_10k_f0_err_pct``
     - -4.803
     - 24.35
     - -21.57
   * - ``bq2_10k_f0_hz``
     - 1.51e+04
     - 1.973e+04
     - 1.244e+04
   * - ``bq2_10k_q``
     - 1.073
     - 1.073
     - 1.059
   * - ``bq2_10k_q_err_pct``
     - 0.7876
     - 0.7849
     - -0.5501
   * - ``bq2_1k_dc_gain``
     - 1
     - 0.9995
     - 1
   * - ``bq2_1k_f0_err_pct``
     - -3.371
     - 26.79
     - -23.56
   * - ``bq2_1k_f0_hz``
     - 1533
     - 2012
     - 1213
   * - ``bq2_1k_q``
     - 1.066
     - 1.067
     - 1.064
   * - ``bq2_1k_q_err_pct``
     - 0.0739
     - 0.1317
     - -0.09332
   * - ``cm_error_a1_mv``
     - -8.066
     - -8.813
     - -7.7
   * - ``cm_error_a2_mv``
     - -8.066
     - -8.813
     - -7.7
   * - ``cm_error_b1_mv``
     - 3.584
     - 5.222
     - 3.677
   * - ``cm_error_b2_mv``
     - 3.584
     - 5.222
     - 3.677
   * - ``q_error_pct``
     - -0.2507
     - -0.1628
     - -0.2356
   * - ``raw_a1``
     - 0.7811
     - 0.8561
     - 0.782
   * - ``raw_a2``
     - 0.7811
     - 0.8561
     - 0.782
   * - ``raw_an1``
     - 0.7811
     - 0.8561
     - 0.782
   * - ``raw_an2``
     - 0.7811
     - 0.8561
     - 0.782
   * - ``raw_b1``
     - 0.7927
     - 0.8701
     - 0.7934
   * - ``raw_b2``
     - 0.7927
     - 0.8701
     - 0.7934
   * - ``raw_bn1``
     - 0.7927
     - 0.8701
     - 0.7934
   * - ``raw_bn2``
     - 0.7927
     - 0.8701
     - 0.7934
   * - ``raw_cm``
     - 0.7892
     - 0.8649
     - 0.7897
   * - ``raw_ia``
     - 0.4798
     - 0.368
     - 0.5639
   * - ``raw_ra``
     - 0.9288
     - 0.9586
     - 0.9017
   * - ``raw_rb``
     - 0.7154
     - 0.833
     - 0.6068
   * - ``raw_supply``
     - -1.855e-05
     - -2.091e-05
     - -1.871e-05
   * - ``supply_ua``
     - 18.55
     - 20.91
     - 18.71
   * - ``w0_rad_s``
     - 6.332e+04
     - 8.255e+04
     - 5.388e+04

``bias_startup`` has no row. Its run printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_hot_low_supply``
     - ``ss_cold_passives_low``
     - ``ff_hot_passives_high``
   * - ``en_release_us``
     - 85.89
     - 98.36
     - 111.5
   * - ``idd_all``
     - -7.602e-07
     - -7.271e-07
     - -7.879e-07
   * - ``idd_off_na``
     - 38.76
     - 27.64
     - 44.59
   * - ``idd_pd``
     - -3.876e-08
     - -2.764e-08
     - -4.459e-08
   * - ``idd_ua``
     - 0.6617
     - 0.6273
     - 0.6881
   * - ``inb``
     - 1.022e-07
     - 1.018e-07
     - 1.029e-07
   * - ``ipb``
     - 9.847e-08
     - 9.981e-08
     - 9.985e-08
   * - ``ipb_end``
     - 9.847e-08
     - 9.981e-08
     - 9.985e-08
   * - ``nb_load_na``
     - 102.2
     - 101.8
     - 102.9
   * - ``nb_off``
     - 1.165e-08
     - 6.327e-10
     - 1.081e-08
   * - ``nb_off_mv``
     - 1.165e-05
     - 6.327e-07
     - 1.081e-05
   * - ``pb_load_end_na``
     - 98.47
     - 99.81
     - 99.85
   * - ``pb_load_na``
     - 98.47
     - 99.81
     - 99.85
   * - ``pb_off``
     - 1.7
     - 1.7
     - 1.9
   * - ``pb_off_mv``
     - 0
     - 0
     - 0
   * - ``pb_vsd_mv``
     - 217.8
     - 205.1
     - 219.2
   * - ``pc_off``
     - 1.7
     - 1.7
     - 1.9
   * - ``pc_off_mv``
     - 0
     - 0
     - 0
   * - ``por_after_15v_us``
     - 45.29
     - 70.09
     - 71.7
   * - ``por_release_us``
     - 133.5
     - 158.3
     - 150.7
   * - ``rst_early``
     - 0.1891
     - 0.01272
     - 0.15
   * - ``rst_early_v``
     - 0.1891
     - 0.01272
     - 0.15
   * - ``rst_off``
     - 4.97e-06
     - 0.0002337
     - 0.0001331
   * - ``rst_off_v``
     - 4.97e-06
     - 0.0002337
     - 0.0001331
   * - ``rst_run``
     - 1.7
     - 1.7
     - 1.9
   * - ``rst_run_v``
     - 1.7
     - 1.7
     - 1.9
   * - ``t15``
     - 8.824e-05
     - 8.824e-05
     - 7.895e-05
   * - ``trel``
     - 0.0001335
     - 0.0001583
     - 0.0001507
   * - ``tren``
     - 0.0006359
     - 0.0006484
     - 0.0006615
   * - ``vcm_run``
     - 0.7892
     - 0.8649
     - 0.7897
   * - ``vcm_v``
     - 0.7892
     - 0.8649
     - 0.7897
   * - ``vdd_run``
     - 1.7
     - 1.7
     - 1.9
   * - ``vsrc``
     - 1.482
     - 1.495
     - 1.681

``tune_lock_1k`` has no row. Its run printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_hot_low_supply``
     - ``ss_cold_passives_low``
     - ``ff_hot_passives_high``
   * - ``clk_a``
     - 0.06891
     - 0.0689
     - 0.06893
   * - ``clk_b``
     - 0.07392
     - 0.0739
     - 0.07393
   * - ``cm_share_pct``
     - 1.75
     - 3.806
     - 4.944
   * - ``cmc``
     - 4.707e-06
     - -9.12e-06
     - 1.543e-05
   * - ``cms``
     - -3.705e-06
     - 7.634e-06
     - -9.957e-06
   * - ``cyc_avg``
     - 0.1883
     - 0.1742
     - 0.2048
   * - ``idd``
     - -2.571e-06
     - -2.366e-06
     - -3.172e-06
   * - ``idd_ua``
     - 2.571
     - 2.366
     - 3.172
   * - ``inc``
     - 0.0001743
     - 0.0001964
     - 0.000164
   * - ``input_amp_mv``
     - 68.45
     - 62.5
     - 74.3
   * - ``ins``
     - 0.0002945
     - 0.0002431
     - 0.0003333
   * - ``onc``
     - -0.0002479
     - -0.0002273
     - -0.0002766
   * - ``ons``
     - 0.0001878
     - 0.0002193
     - 0.000179
   * - ``opc``
     - 0.0002573
     - 0.000209
     - 0.0003074
   * - ``ops``
     - -0.0001952
     - -0.000204
     - -0.0001989
   * - ``outn_amp_mv``
     - 62.19
     - 63.16
     - 65.88
   * - ``outp_amp_mv``
     - 64.59
     - 58.42
     - 73.23
   * - ``refclk_period_us``
     - 1000
     - 1000
     - 1000
   * - ``ripple_mv``
     - 1.332
     - 3.546
     - 1.179
   * - ``settle_cycles``
     - 26
     - 27
     - 27
   * - ``vt_max``
     - 0.2015
     - 0.1607
     - 0.2602
   * - ``vt_min``
     - 0.2002
     - 0.1571
     - 0.2591
   * - ``vtune``
     - 0.2009
     - 0.159
     - 0.2597

Misses
------

- ``replica_common_mode`` at ``ff_hot_low_supply``: 2.324 against at most 0.5 (missed)
- ``replica_common_mode`` at ``ss_cold_passives_low``: 7.474 against at most 0.5 (missed)
- ``startup_preset`` at ``ss_cold_passives_low``: 0.145 against at least 0.17, at most 0.23 (missed)
- ``power_10k`` at ``ff_hot_passives_high``: 50.17 against at most 50 (missed)

Runs that failed
----------------

None.

Figures not printed
-------------------

None.
