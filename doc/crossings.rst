Crossings
=========

This file is written by ``tools/crossings.py`` from the runs of ``make crossings``. Do not edit it.

CI signs off five corners. The specification's ranges also allow corners in which supply, temperature
and the passives do not move with the process, and we run each block's shortest bench once at each of
them, outside CI. Every figure below is from the schematic.

Run
---

The run was made at commit ``95be0a0`` by ``make crossings``. For each crossing it ran::

   signoff sim tools/crossings.toml startup decoder op balance_corners gain_block ac --corner CROSSING --samples 0

============  =======  ==========  ===============  ========
Crossing      Process  Supply (V)  Temperature (C)  Passives
============  =======  ==========  ===============  ========
ff_1v14_hot   ff       1.14        85               bcs
ss_1v26_cold  ss       1.26        -40              wcs
ss_bcs_cold   ss       1.14        -40              bcs
ss_bcs_hot    ss       1.14        85               bcs
ff_wcs_cold   ff       1.26        -40              wcs
ff_wcs_hot    ff       1.26        85               wcs
============  =======  ==========  ===============  ========

===================  =========================
Bench                Block
===================  =========================
``startup``          bias
``decoder``          gain_decoder
``op``               tia_input and dc_servo
``balance_corners``  tia_input and dc_servo
``gain_block``       gain_stage and out_buffer
``ac``               the whole receiver
===================  =========================

The other benches (noise, compression, receive, PRBS eye, stability, power, power-up and the
2.5 pF AC run) and the mismatch samples were not run at the crossings.

Rows
----

Each entry is the row's figure at that crossing, as signoff judged it. A row that signoff did not
find met is marked with its status.

=========================  =============================  ====================  ===================  ==================  ====================  ==================  ====================
Row                        Limit                          ff_1v14_hot           ss_1v26_cold         ss_bcs_cold         ss_bcs_hot            ff_wcs_cold         ff_wcs_hot
=========================  =============================  ====================  ===================  ==================  ====================  ==================  ====================
``zt_max``                 at least 60 dBOhm              62.52                 64.973               62.014              62.206                65.5                65.731
``bw_g0``                  at least 700 MHz               1350.5                1301.9               1398.9              1327.8                1326.3              1258.7
``bw_g1``                  at least 700 MHz               1330.7                1285.4               1376                1295                  1312.4              1249.1
``bw_g2``                  at least 700 MHz               1220                  1192.2               1277.6              1188.5                1216.8              1143
``bw_g3``                  at least 700 MHz               964.53                939.77               1040.3              961.17                942.18              872.26
``peaking_g0``             at most 1.5 dB                 0.17788               0.1942               0.17852             0.23501               0.21007             0.18837
``peaking_g1``             at most 1.5 dB                 0.11723               0.1283               0.12065             0.18023               0.13469             0.11968
``peaking_g2``             at most 1.5 dB                 0.13736               0.16337              0.14389             0.20136               0.178               0.15806
``peaking_g3``             at most 1.5 dB                 0.18156               0.25634              0.19935             0.24852               0.29815             0.25696
``gain_range``             at least 18 dB                 19.717                20.587               19.29               18.718                21.295              20.9
``startup``                at most 10 us                  2.5375                2.2803               1.6805              2.5845                2.2165              2.3054
``servo_standing``         at least 2 uA                  16.585                10.758               9.3532              11.705                13.208              23.212
``pair_margin``            at least 50 mV                 **-88.065** (missed)  **45.805** (missed)  **25.41** (missed)  **-123.56** (missed)  **18.33** (missed)  **-68.154** (missed)
``balance_gain_corners``   at most 1 dB                   **1.7137** (missed)   **1.0213** (missed)  0.39809             0.73069               0.9437              0.36012
``balance_phase_corners``  at most 10 deg                 4.138                 4.5907               4.1115              4.3045                4.6652              4.6151
``decoder_failures``       at most 0 count                0                     0                    0                   0                     0                   0
``decoder_edge``           at most 150 ps                 57                    62                   76                  83                    45                  50
``decoder_delay``          at most 2000 ps                481                   596                  761                 734                   406                 409
``gain_stage_gain``        at least 4 dB                  4.786                 7.2031               5.4793              4.3798                7.546               6.4706
``gain_stage_bandwidth``   at least 2.5 GHz               4.308                 3.81                 4.3286              4.1817                3.9158              3.8616
``buffer_bandwidth``       at least 2.5 GHz               3.4592                4.0877               4.0559              3.277                 4.2707              3.4653
``output_common_mode``     at least 0.25, at most 0.65 V  0.47231               0.40276              0.33516             0.38329               0.48886             0.54161
``buffer_sink_margin``     at least 0.05 V                0.21777               0.22405              0.15645             0.12465               0.31287             0.28708
=========================  =============================  ====================  ===================  ==================  ====================  ==================  ====================

Misses and failures
-------------------

- ``pair_margin`` at ff_1v14_hot: -88.065 mV against at least 50 mV (missed on the schematic)
- ``pair_margin`` at ss_1v26_cold: 45.805 mV against at least 50 mV (missed on the schematic)
- ``pair_margin`` at ss_bcs_cold: 25.41 mV against at least 50 mV (missed on the schematic)
- ``pair_margin`` at ss_bcs_hot: -123.56 mV against at least 50 mV (missed on the schematic)
- ``pair_margin`` at ff_wcs_cold: 18.33 mV against at least 50 mV (missed on the schematic)
- ``pair_margin`` at ff_wcs_hot: -68.154 mV against at least 50 mV (missed on the schematic)
- ``balance_gain_corners`` at ff_1v14_hot: 1.7137 dB against at most 1 dB (missed on the schematic)
- ``balance_gain_corners`` at ss_1v26_cold: 1.0213 dB against at most 1 dB (missed on the schematic)

Bench figures
-------------

Every figure that each bench printed, as signoff read it.

``startup``
~~~~~~~~~~~

=======================  ===========  ============  ===========  ==========  ===========  ==========
Figure                   ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
=======================  ===========  ============  ===========  ==========  ===========  ==========
``settle_us``            2.5375       2.2803        1.6805       2.5845      2.2165       2.3054
``settle_fast_us``       2.5375       2.2803        1.6805       2.5845      2.2165       2.3054
``settle_slow_us``       0            0             0            0           0            0
``ibn_tia1_ua``          28.255       13.398        16.576       27.033      14.091       22.467
``ibn_tia2_ua``          28.255       13.398        16.576       27.033      14.091       22.467
``ibn_tia3_ua``          28.255       13.398        16.576       27.033      14.091       22.467
``ibp_tia1_ua``          28.554       13.539        16.674       27.12       14.279       22.813
``ibp_tia2_ua``          28.554       13.539        16.674       27.12       14.279       22.813
``ibn_gain1_ua``         28.255       13.398        16.576       27.033      14.091       22.467
``ibn_gain2_ua``         28.255       13.398        16.576       27.033      14.091       22.467
``ibn_bufp_ua``          28.255       13.398        16.576       27.033      14.091       22.467
``ibn_bufn_ua``          28.255       13.398        16.576       27.033      14.091       22.467
``idd_ua``               275.98       131.13        161.88       263.61      138.06       219.78
``startup_leak_ua``      0.0098182    6.3441e-07    4.9091e-07   0.00061725  4.3345e-05   0.011614
``startup_detector_ua``  0.31855      0.43568       0.32744      0.23818     0.53925      0.39848
=======================  ===========  ============  ===========  ==========  ===========  ==========

``decoder``
~~~~~~~~~~~

====================  ===========  ============  ===========  ==========  ===========  ==========
Figure                ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
====================  ===========  ============  ===========  ==========  ===========  ==========
``decoder_failures``  0            0             0            0           0            0
``decoder_delay_ps``  481          596           761          734         406          409
``decoder_edge_ps``   57           62            76           83          45           50
``pulldown_min_ua``   2.0075       2.7259        2.1816       1.448       3.7484       2.4126
``pulldown_max_ua``   2.0075       2.7259        2.1816       1.448       3.7484       2.4126
``idle_idd_ua``       0.21814      0.00089754    0.00052365   0.0045197   0.012567     0.24786
``float_setting``     0            0             0            0           0            0
``float_invalid``     0            0             0            0           0            0
``float_pin_v``       0.010817     0.00053796    0.0010409    0.028393    0.00034294   0.0086929
``mid_setting``       0            0             0            0           0            0
``mid_invalid``       0            0             0            0           0            0
``midpin_v``          0.43071      0.41846       0.3935       0.4547      0.38496      0.46662
``midpin_idd_ua``     7.8401       0.035295      0.01273      1.6322      0.84003      12.046
====================  ===========  ============  ===========  ==========  ===========  ==========

``op``
~~~~~~

=======================  ===========  ============  ===========  ==========  ===========  ==========
Figure                   ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
=======================  ===========  ============  ===========  ==========  ===========  ==========
``in_v``                 0.39934      0.25758       0.24911      0.33942     0.28092      0.4262
``s2d_cm_v``             0.91228      1.1158        0.99907      0.94683     1.1035       1.0237
``s2d_offset_mv``        6.5709       0.74109       1.0062       2.54        1.0865       2.9955
``out_cm_v``             0.38444      0.48842       0.3724       0.30772     0.56585      0.51063
``out_offset_mv``        -11.444      -1.1891       -1.4628      -4.0493     -1.8568      -5.6783
``servo_ua``             16.585       10.758        9.3532       11.705      13.208       23.212
``mn1a_ua``              476.83       255.78        303.02       407.71      277.47       410.86
``mn1b_ua``              490.79       257.09        305.19       413.1       279.4        416.1
``margin_mn1a_mv``       343.21       753.71        640.57       446.22      712.17       432.94
``margin_mn1b_mv``       337.91       754.54        642.43       445.81      712.26       430.91
``margin_mf_mv``         556.47       891.76        774.91       628.06      862.07       657.4
``margin_mp2a_mv``       -88.065      45.805        25.41        -41.451     18.33        -68.154
``margin_mp2b_mv``       -39.587      78.441        60.095       7.6702      51.664       -19.608
``margin_tail_mv``       -71.183      155.41        31.98        -123.56     240.74       47.533
``margin_servo_mv``      582.24       898.14        789.26       649.95      870.76       664.22
``margin_follower_mv``   559.41       644.39        633.99       641.21      558.89       560.6
``margin_sink_mv``       92.666       330.53        203.52       18.736      407.22       243.35
``pair_margin_mv``       -88.065      45.805        25.41        -123.56     18.33        -68.154
``mn1a_gate_over_in``    1.3998       2.3996        2.1101       1.8733      2.3686       1.7185
``mn1b_gate_over_in``    1.2298       2.3586        2.0276       1.6189      2.3341       1.6618
``mn1b_source_over_in``  0.37983      0.53128       0.4684       0.48799     0.54617      0.45349
=======================  ===========  ============  ===========  ==========  ===========  ==========

``balance_corners``
~~~~~~~~~~~~~~~~~~~

===================  ===========  ============  ===========  ==========  ===========  ==========
Figure               ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
===================  ===========  ============  ===========  ==========  ===========  ==========
``gain_error_db``    1.7137       1.0213        0.39809      0.73069     0.9437       0.36012
``phase_error_deg``  4.138        4.5907        4.1115       4.3045      4.6652       4.6151
===================  ===========  ============  ===========  ==========  ===========  ==========

``gain_block``
~~~~~~~~~~~~~~

======================  ===========  ============  ===========  ==========  ===========  ==========
Figure                  ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
======================  ===========  ============  ===========  ==========  ===========  ==========
``gain_stage_ma``       1.4835       1.3333        1.2371       1.3273      1.4939       1.5644
``buffer_ma``           0.31544      0.30974       0.30305      0.30459     0.32274      0.32006
``stage_cm_v``          0.94355      1.0268        0.95241      0.95055     1.0191       1.0186
``out_cm_v``            0.47231      0.40276       0.33516      0.38329     0.48886      0.54161
``vcmref_v``            0.94688      1.0269        0.95175      0.95136     1.0201       1.0215
``pgate_v``             0.69932      0.69295       0.58253      0.6182      0.77084      0.81189
``pin_ibn1_v``          0.32383      0.47356       0.47356      0.42302     0.37553      0.32383
``pin_ibn2_v``          0.44791      0.54496       0.54496      0.54426     0.45037      0.44791
``pin_ibn_v``           0.393        0.48129       0.48129      0.47627     0.39966      0.393
``pmos_share``          0.41148      0.34541       0.31453      0.3635      0.39831      0.43245
``pmos_margin_v``       -0.00057296  0.096537      0.056056     0.0027354   0.092853     0.040664
``pair_margin_v``       0.34569      0.49303       0.52504      0.45878     0.38598      0.31514
``tail_margin_v``       0.16579      0.19923       0.09957      0.080831    0.2782       0.26573
``sink_margin_v``       0.21777      0.22405       0.15645      0.12465     0.31287      0.28708
``stage_gain_db``       4.786        7.2031        5.4793       4.3798      7.546        6.4706
``stage_bw_ghz``        4.308        3.81          4.3286       4.1817      3.9158       3.8616
``stage_cin_ff``        33.871       36.825        33.725       31.203      40.11        36.853
``buffer_gain_db``      -1.5699      -1.4095       -1.4569      -1.5699     -1.4159      -1.5193
``buffer_bw_ghz``       3.4592       4.0877        4.0559       3.277       4.2707       3.4653
``buffer_cin_ff``       15.572       14.526        14.745       14.666      15.461       15.329
``stage_noise_nv``      4.3227       3.274         3.3603       4.5133      3.1761       4.2036
``chain_noise_nv``      5.0285       3.5883        3.807        5.2893      3.4653       4.7114
``compression_db``      0.10785      0.072695      0.087441     0.095226    0.080293     0.091496
``sink_margin_peak_v``  0.17377      0.16556       0.10868      0.082772    0.25203      0.23366
======================  ===========  ============  ===========  ==========  ===========  ==========

``ac``
~~~~~~

==================  ===========  ============  ===========  ==========  ===========  ==========
Figure              ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
==================  ===========  ============  ===========  ==========  ===========  ==========
``zt100_g0_dbohm``  42.803       44.386        42.723       43.488      44.205       44.832
``bw_g0_mhz``       1350.5       1301.9        1398.9       1327.8      1326.3       1258.7
``peak_g0_db``      0.17788      0.1942        0.17852      0.23501     0.21007      0.18837
``zt100_g1_dbohm``  49.283       51.018        49.166       49.855      50.914       51.463
``bw_g1_mhz``       1330.7       1285.4        1376         1295        1312.4       1249.1
``peak_g1_db``      0.11723      0.1283        0.12065      0.18023     0.13469      0.11968
``zt100_g2_dbohm``  55.787       57.773        55.507       56.061      57.861       58.352
``bw_g2_mhz``       1220         1192.2        1277.6       1188.5      1216.8       1143
``peak_g2_db``      0.13736      0.16337       0.14389      0.20136     0.178        0.15806
``zt100_g3_dbohm``  62.52        64.973        62.014       62.206      65.5         65.731
``bw_g3_mhz``       964.53       939.77        1040.3       961.17      942.18       872.26
``peak_g3_db``      0.18156      0.25634       0.19935      0.24852     0.29815      0.25696
``range_db``        19.717       20.587        19.29        18.718      21.295       20.9
==================  ===========  ============  ===========  ==========  ===========  ==========
