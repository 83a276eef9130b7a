Crossings
=========

This file is written by ``tools/crossings.py`` from the runs of ``make crossings``. Do not edit it.

CI signs off five corners. The specification's ranges also allow corners in which supply, temperature
and the passives do not move with the process, and we run each block's shortest bench once at each of
them, outside CI. The input stage is simulated from its extracted layout and every other block from
its schematic.

Run
---

The run was made at commit ``5714234`` by ``make crossings``. For each crossing it ran::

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

=========================  =============================  ===========  ===================  ===========  ===================  ===========  ==========
Row                        Limit                          ff_1v14_hot  ss_1v26_cold         ss_bcs_cold  ss_bcs_hot           ff_wcs_cold  ff_wcs_hot
=========================  =============================  ===========  ===================  ===========  ===================  ===========  ==========
``zt_max``                 at least 60 dBOhm              70.077       71.999               69.087       69.325               72.396       72.903
``bw_g0``                  at least 700 MHz               1794.4       1632.3               1687.9       1627.9               1739.2       1717.5
``bw_g1``                  at least 700 MHz               1035.3       995.13               1003.1       927.63               1065         1026.1
``bw_g2``                  at least 700 MHz               942.51       926.45               942          858.71               977.08       923.58
``bw_g3``                  at least 700 MHz               888.32       884.89               910.81       820.93               921.83       848.18
``peaking_g0``             at most 1.5 dB                 0.19696      0.74316              0.71547      0.29409              0.49996      0.33067
``peaking_g1``             at most 1.5 dB                 0.0585       0.48939              0.29548      0.1056               0.30966      0.06043
``peaking_g2``             at most 1.5 dB                 0.0951       0.40296              0.24016      0.15125              0.23909      0.08123
``peaking_g3``             at most 1.5 dB                 0.19186      0.91795              0.8615       0.2871               0.58233      0.20604
``gain_range``             at least 18 dB                 19.782       20.94                19.662       18.97                21.52        20.761
``startup``                at most 10 us                  1.4814       1.5013               1.2505       1.4995               1.4663       1.2264
``servo_standing``         at least 2 uA                  6.5745       15.396               21.184       15.731               9.2313       3.1818
``pair_margin``            at least 50 mV                 76.683       174.36               102.95       **31.681** (missed)  224.66       163.01
``booster_gain``           at least 4 V/V                 10.445       13.579               12.912       10.3                 12.748       11.428
``balance_gain_corners``   at most 1 dB                   0.33907      **1.0279** (missed)  0.49386      0.34523              0.84739      0.1877
``balance_phase_corners``  at most 10 deg                 2.7063       3.3247               2.9207       2.9663               3.0916       3.0592
``decoder_failures``       at most 0 count                0            0                    0            0                    0            0
``decoder_edge``           at most 150 ps                 57           62                   77           85                   45           50
``decoder_delay``          at most 2000 ps                474          573                  717          689                  407          406
``gain_stage_gain``        at least 4 dB                  4.786        7.2031               5.4793       4.3798               7.546        6.4706
``gain_stage_bandwidth``   at least 2.5 GHz               4.308        3.81                 4.3286       4.1817               3.9158       3.8616
``buffer_bandwidth``       at least 2.5 GHz               3.4592       4.0877               4.0559       3.277                4.2707       3.4653
``output_common_mode``     at least 0.25, at most 0.65 V  0.47231      0.40276              0.33516      0.38329              0.48886      0.54161
``buffer_sink_margin``     at least 0.05 V                0.21777      0.22405              0.15645      0.12465              0.31287      0.28708
``lf_corner_g0``           at most 285 kHz                15.761       110.82               117.44       58.581               28.309       34.056
``lf_corner_g1``           at most 285 kHz                87.83        99.212               111.83       96.466               84.487       73.503
``lf_corner_g2``           at most 285 kHz                95.109       124.46               130.88       104.95               101.82       78.814
``lf_corner_g3``           at most 285 kHz                113.76       181.96               176.33       125.93               142.88       96.12
=========================  =============================  ===========  ===================  ===========  ===================  ===========  ==========

Misses and failures
-------------------

- ``pair_margin`` at ss_bcs_hot: 31.681 mV against at least 50 mV (missed on the schematic)
- ``balance_gain_corners`` at ss_1v26_cold: 1.0279 dB against at most 1 dB (missed on the schematic)

Bench figures
-------------

Every figure that each bench printed, as signoff read it.

``startup``
~~~~~~~~~~~

=======================  ===========  ============  ===========  ==========  ===========  ==========
Figure                   ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
=======================  ===========  ============  ===========  ==========  ===========  ==========
``settle_us``            1.4814       1.5013        1.2505       1.4995      1.4663       1.2264
``settle_fast_us``       1.4814       1.5013        1.2505       1.4995      1.4663       1.2264
``settle_slow_us``       0            0             0            0           0            0
``ibp_tia1_ua``          28.581       13.541        16.676       27.126      14.285       22.832
``ibp_tia2_ua``          28.581       13.541        16.676       27.126      14.285       22.832
``ibn_gain1_ua``         28.282       13.4          16.578       27.039      14.098       22.487
``ibn_gain2_ua``         28.282       13.4          16.578       27.039      14.098       22.487
``ibn_bufp_ua``          28.282       13.4          16.578       27.039      14.098       22.487
``ibn_bufn_ua``          28.282       13.4          16.578       27.039      14.098       22.487
``idd_ua``               191.39       90.95         112.18       182.55      95.826       152.5
``startup_leak_ua``      0.009817     6.3442e-07    4.9092e-07   0.00061727  4.334e-05    0.011612
``startup_detector_ua``  0.3186       0.43572       0.32748      0.23823     0.53929      0.39852
=======================  ===========  ============  ===========  ==========  ===========  ==========

``decoder``
~~~~~~~~~~~

====================  ===========  ============  ===========  ==========  ===========  ==========
Figure                ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
====================  ===========  ============  ===========  ==========  ===========  ==========
``decoder_failures``  0            0             0            0           0            0
``decoder_delay_ps``  474          573           717          689         407          406
``decoder_edge_ps``   57           62            77           85          45           50
``pulldown_min_ua``   2.0074       2.7259        2.1816       1.448       3.7484       2.4126
``pulldown_max_ua``   2.0075       2.7259        2.1816       1.448       3.7484       2.4126
``idle_idd_ua``       0.30125      0.0016672     0.0012527    0.0068694   0.015314     0.33961
``float_setting``     0            0             0            0           0            0
``float_invalid``     0            0             0            0           0            0
``float_pin_v``       0.014853     0.00092037    0.0017283    0.037741    0.00043553   0.011952
``mid_setting``       0            0             0            0           0            0
``mid_invalid``       0            0             0            0           0            0
``midpin_v``          0.43071      0.41846       0.3935       0.4547      0.38496      0.46662
``midpin_idd_ua``     6.7563       0.027908      0.010152     1.3269      0.70682      10.361
====================  ===========  ============  ===========  ==========  ===========  ==========

``op``
~~~~~~

=======================================  ===========  ============  ===========  ==========  ===========  ==========
Figure                                   ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
=======================================  ===========  ============  ===========  ==========  ===========  ==========
``in_v``                                 0.31027      0.30555       0.25834      0.28147     0.33545      0.35807
``s2d_cm_v``                             1.018        1.1519        1.054        1.0398      1.1315       1.1155
``s2d_offset_mv``                        -0.2346      -0.049217     -0.094594    -0.075539   -0.14915     -0.26228
``out_cm_v``                             0.38262      0.48808       0.37177      0.30617     0.56547      0.50929
``out_offset_mv``                        0.40468      0.079339      0.13854      0.12068     0.25555      0.49357
``servo_ua``                             6.5745       15.396        21.184       15.731      9.2313       3.1818
``servo_fine_ua``                        6.6345       15.396        21.184       15.732      9.2315       3.3067
``servo_coarse_ua``                      0.039388     7.983e-06     4.3782e-05   0.0064054   6.9042e-05   0.033344
``servo_sink_ua``                        0.099346     7.7709e-06    7.3631e-06   0.0080141   0.00026531   0.15824
``servo_reserve_ua``                     42.317       32.388        42.048       49.5        27.348       31.798
``servo_control_ua``                     4.779        14.089        21.808       14.828      6.8019       1.9909
``servo_filter_v``                       0.35475      0.48341       0.50138      0.46873     0.39818      0.3227
``margin_servo_pair_mv``                 331.56       447.94        317.79       234.3       517.24       481.96
``margin_servo_tail_mv``                 -17.269      46.512        20.217       -33.596     59.041       15.421
``margin_servo_mirror_mv``               33.187       197.94        203.47       98.996      132.65       23.021
``margin_servo_cascode_mv``              37.372       105.13        115.28       87.87       83.543       20.354
``margin_servo_control_mv``              506.11       509.3         361.12       346.43      630.57       663.49
``margin_servo_transconductor_tail_mv``  58.456       58.953        52.957       42.559      69.72        72.448
``margin_servo_pull_mv``                 525.65       358.94        170.26       224.57      577.41       733.87
``margin_servo_mv``                      597.14       639.34        525.48       504.14      693.15       712.82
``servo_margin_mv``                      -17.269      46.512        20.217       -33.596     59.041       15.421
``margin_follower_mv``                   555.02       644.08        633.81       640.62      558.16       558.7
``margin_sink_mv``                       96.566       330.81        203.68       19.235      407.85       244.92
``booster_gain``                         10.445       13.579        12.912       10.3        12.748       11.428
``mn1b_gate_over_in``                    0.076331     0.12235       0.095542     0.070249    0.11809      0.097353
``mn1b_source_over_in``                  4.9005       6.7976        6.1051       4.6948      6.4993       5.6604
``mn1a_ua``                              92.313       65.999        62.744       73.969      80.129       90.373
``mn1b_ua``                              92.071       65.957        62.646       73.892      80.002       90.151
``margin_mn1a_mv``                       514.5        705.78        656.09       584.1       638.92       566.54
``margin_mn1b_mv``                       623.19       816.43        766.31       692.21      750.39       673.61
=======================================  ===========  ============  ===========  ==========  ===========  ==========

``balance_corners``
~~~~~~~~~~~~~~~~~~~

===================  ===========  ============  ===========  ==========  ===========  ==========
Figure               ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
===================  ===========  ============  ===========  ==========  ===========  ==========
``gain_error_db``    0.33907      1.0279        0.49386      0.34523     0.84739      0.1877
``phase_error_deg``  2.7063       3.3247        2.9207       2.9663      3.0916       3.0592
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
``zt100_g0_dbohm``  50.294       51.059        49.425       50.355      50.876       52.142
``bw_g0_mhz``       1794.4       1632.3        1687.9       1627.9      1739.2       1717.5
``peak_g0_db``      0.19696      0.74316       0.71547      0.29409     0.49996      0.33067
``lf_g0_khz``       15.761       110.82        117.44       58.581      28.309       34.056
``zt100_g1_dbohm``  56.234       57.844        55.709       56.3        57.712       58.445
``bw_g1_mhz``       1035.3       995.13        1003.1       927.63      1065         1026.1
``peak_g1_db``      0.0585       0.48939       0.29548      0.1056      0.30966      0.06043
``lf_g1_khz``       87.83        99.212        111.83       96.466      84.487       73.503
``zt100_g2_dbohm``  63.411       65.123        62.638       63.12       65.226       65.911
``bw_g2_mhz``       942.51       926.45        942          858.71      977.08       923.58
``peak_g2_db``      0.0951       0.40296       0.24016      0.15125     0.23909      0.08123
``lf_g2_khz``       95.109       124.46        130.88       104.95      101.82       78.814
``zt100_g3_dbohm``  70.077       71.999        69.087       69.325      72.396       72.903
``bw_g3_mhz``       888.32       884.89        910.81       820.93      921.83       848.18
``peak_g3_db``      0.19186      0.91795       0.8615       0.2871      0.58233      0.20604
``lf_g3_khz``       113.76       181.96        176.33       125.93      142.88       96.12
``range_db``        19.782       20.94         19.662       18.97       21.52        20.761
==================  ===========  ============  ===========  ==========  ===========  ==========
