Crossings
=========

This file is written by ``tools/crossings.py`` from the runs of ``make crossings``. Do not edit it.

CI signs off five corners. The specification's ranges also allow corners in which supply, temperature
and the passives do not move with the process, and we run each block's shortest bench once at each of
them, outside CI. The input stage is simulated from its extracted layout and every other block from
its schematic.

Run
---

The run was made at commit ``bd1b261`` by ``make crossings``. For each crossing it ran::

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
``zt_max``                 at least 60 dBOhm              70.078       71.999               69.085       69.324               72.397       72.904
``bw_g0``                  at least 700 MHz               1794.3       1632.8               1688.7       1630.7               1739         1716.8
``bw_g1``                  at least 700 MHz               1034.7       995.39               1004.7       928.87               1064.5       1025.2
``bw_g2``                  at least 700 MHz               942.31       926.61               943.02       859.3                976.9        923.24
``bw_g3``                  at least 700 MHz               888.25       884.96               911.02       821.13               921.78       848.06
``peaking_g0``             at most 1.5 dB                 0.1963       0.74212              0.71604      0.29851              0.49874      0.32921
``peaking_g1``             at most 1.5 dB                 0.07         0.48965              0.29855      0.10915              0.30761      0.05911
``peaking_g2``             at most 1.5 dB                 0.11855      0.19634              0.11532      0.15673              0.17956      0.10116
``peaking_g3``             at most 1.5 dB                 0.19155      0.91716              0.86108      0.28705              0.58174      0.20574
``gain_range``             at least 18 dB                 19.783       20.941               19.663       18.973               21.52        20.76
``startup``                at most 10 us                  1.4814       1.5013               1.2505       1.4995               1.4663       1.2264
``servo_standing``         at least 2 uA                  6.6108       15.395               21.148       15.697               9.2579       3.2341
``pair_margin``            at least 50 mV                 76.682       174.36               102.91       **31.682** (missed)  224.69       163.01
``booster_gain``           at least 4 V/V                 10.445       13.579               12.912       10.301               12.749       11.429
``balance_gain_corners``   at most 1 dB                   0.33713      **1.0278** (missed)  0.49113      0.34733              0.84909      0.19068
``balance_phase_corners``  at most 10 deg                 2.7062       3.3247               2.9207       2.9663               3.0916       3.0591
``decoder_failures``       at most 0 count                0            0                    0            0                    0            0
``decoder_edge``           at most 150 ps                 57           62                   76           83                   45           50
``decoder_delay``          at most 2000 ps                481          596                  761          734                  406          409
``gain_stage_gain``        at least 4 dB                  4.786        7.2031               5.4793       4.3798               7.546        6.4706
``gain_stage_bandwidth``   at least 2.5 GHz               4.308        3.81                 4.3286       4.1817               3.9158       3.8616
``buffer_bandwidth``       at least 2.5 GHz               3.4592       4.0877               4.0559       3.277                4.2707       3.4653
``output_common_mode``     at least 0.25, at most 0.65 V  0.47231      0.40276              0.33516      0.38329              0.48886      0.54161
``buffer_sink_margin``     at least 0.05 V                0.21777      0.22405              0.15645      0.12465              0.31287      0.28708
=========================  =============================  ===========  ===================  ===========  ===================  ===========  ==========

Misses and failures
-------------------

- ``pair_margin`` at ss_bcs_hot: 31.682 mV against at least 50 mV (missed on the schematic)
- ``balance_gain_corners`` at ss_1v26_cold: 1.0278 dB against at most 1 dB (missed on the schematic)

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

=======================================  ===========  ============  ===========  ==========  ===========  ==========
Figure                                   ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
=======================================  ===========  ============  ===========  ==========  ===========  ==========
``in_v``                                 0.31027      0.30555       0.25834      0.28147     0.33545      0.35808
``s2d_cm_v``                             1.018        1.1519        1.054        1.0398      1.1315       1.1155
``s2d_offset_mv``                        -0.19743     -0.050858     -0.13008     -0.10949    -0.11614     -0.19553
``out_cm_v``                             0.38262      0.48808       0.37177      0.30617     0.56547      0.50929
``out_offset_mv``                        0.34056      0.081986      0.19051      0.17493     0.199        0.36795
``servo_ua``                             6.6108       15.395        21.148       15.697      9.2579       3.2341
``servo_fine_ua``                        6.6753       15.395        21.148       15.699      9.2581       3.3587
``servo_coarse_ua``                      0.040288     6.2237e-06    2.5711e-05   0.0065635   6.9533e-05   0.033734
``servo_sink_ua``                        0.10474      7.9519e-06    7.5494e-06   0.0083833   0.00027286   0.15835
``servo_reserve_ua``                     42.352       32.386        42.012       49.465      27.374       31.851
``servo_control_ua``                     5.1823       14.647        22.169       15.361      7.2907       2.1941
``servo_filter_v``                       0.34874      0.48397       0.51023      0.475       0.38637      0.30923
``margin_servo_pair_mv``                 337.59       447.38        308.93       228.02      529.06       495.46
``margin_servo_tail_mv``                 -17.262      46.511        20.203       -33.608     59.053       15.434
``margin_servo_mirror_mv``               32.959       197.96        203.73       99.233      132.31       22.462
``margin_servo_cascode_mv``              31.538       105.67        123.91       93.95       72.014       7.3335
``margin_servo_control_mv``              457.97       452.25        287.14       265.35      597.36       630.96
``margin_servo_transconductor_tail_mv``  48.876       57.126        58.762       44.279      56.633       56.409
``margin_servo_pull_mv``                 509.07       337           143.5        193.5       562.75       723.96
``margin_servo_mv``                      596.57       639.36        525.88       504.56      692.78       711.92
``servo_margin_mv``                      -17.262      46.511        20.203       -33.608     56.633       7.3335
``margin_follower_mv``                   555.06       644.08        633.78       640.59      558.19       558.76
``margin_sink_mv``                       96.533       330.81        203.7        19.262      407.82       244.86
``booster_gain``                         10.445       13.579        12.912       10.301      12.749       11.429
``mn1b_gate_over_in``                    0.07633      0.12235       0.095545     0.070257    0.11809      0.097358
``mn1b_source_over_in``                  4.9004       6.7976        6.1053       4.6954      6.4992       5.6605
``mn1a_ua``                              92.278       66.001        62.779       74.002      80.103       90.322
``mn1b_ua``                              92.074       65.957        62.644       73.891      80.004       90.157
``margin_mn1a_mv``                       514.54       705.78        656.03       584.06      638.96       566.62
``margin_mn1b_mv``                       623.2        816.43        766.29       692.2       750.4        673.64
=======================================  ===========  ============  ===========  ==========  ===========  ==========

``balance_corners``
~~~~~~~~~~~~~~~~~~~

===================  ===========  ============  ===========  ==========  ===========  ==========
Figure               ff_1v14_hot  ss_1v26_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot
===================  ===========  ============  ===========  ==========  ===========  ==========
``gain_error_db``    0.33713      1.0278        0.49113      0.34733     0.84909      0.19068
``phase_error_deg``  2.7062       3.3247        2.9207       2.9663      3.0916       3.0591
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
``zt100_g0_dbohm``  50.295       51.058        49.422       50.351      50.877       52.144
``bw_g0_mhz``       1794.3       1632.8        1688.7       1630.7      1739         1716.8
``peak_g0_db``      0.1963       0.74212       0.71604      0.29851     0.49874      0.32921
``zt100_g1_dbohm``  56.237       57.843        55.702       56.295      57.717       58.451
``bw_g1_mhz``       1034.7       995.39        1004.7       928.87      1064.5       1025.2
``peak_g1_db``      0.07         0.48965       0.29855      0.10915     0.30761      0.05911
``zt100_g2_dbohm``  63.413       65.123        62.634       63.117      65.228       65.914
``bw_g2_mhz``       942.31       926.61        943.02       859.3       976.9        923.24
``peak_g2_db``      0.11855      0.19634       0.11532      0.15673     0.17956      0.10116
``zt100_g3_dbohm``  70.078       71.999        69.085       69.324      72.397       72.904
``bw_g3_mhz``       888.25       884.96        911.02       821.13      921.78       848.06
``peak_g3_db``      0.19155      0.91716       0.86108      0.28705     0.58174      0.20574
``range_db``        19.783       20.941        19.663       18.973      21.52        20.76
==================  ===========  ============  ===========  ==========  ===========  ==========
