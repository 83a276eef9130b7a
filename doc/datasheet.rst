pontia datasheet
================

pontia is an optical receive front end for the visible-light downlink port of a microcontroller, on IHP
SG13G2. It takes the current of one photodiode and gives a differential voltage, with four gain settings
about 7 dB apart chosen by two pins. A DC servo returns the photodiode's mean current into the input, so
the outputs carry only the signal. The receiver runs from one 1.2 V supply and uses the kit's sg13_lv MOS
devices, rppd resistors and a few standard cells.

The input stage is a cross-coupled modified regulated cascode. Its input device MN1A takes the
photocurrent at its source and is driven at its gate by a booster, so the input impedance stays low
while MN1A's transconductance, and with it its noise, stays small. A copy of MN1A's gate drives the source
of the antiphase device MN1B, so the stage gives two outputs in antiphase with no dummy stage and no
coupling capacitor. Triode PMOS segments across the outputs set the gain, and a switched cross-coupled
pair moves the output pole out at the highest setting. The outputs are balanced within 1 dB and 10
degrees at 100 MHz at settings 1, 2 and 3 at every corner with no mismatch. At setting 0 the antiphase
current falls short and the outputs are not balanced (Open items).

Block diagram
-------------

::

  photodiode           tia_input                        gain_stage         out_buffer x2
                +-------------------------------+    +--------------+    +-----------+
  IN ---------->| MN1A common gate on IN        |===>| NMOS pair,   |===>| NMOS      |===> OUTP, OUTN
                | booster, level-shift follower |S2D | rppd loads,  |    | followers |
                | MN1B antiphase, MF            |    | PMOS sources |    +-----------+
                | gain segments, peaking pair   |    | with CMFB    |
                +------^----------------^-------+    +--------------+
  dc_servo: senses OUTP, OUTN, returns the mean photocurrent into IN
  GAIN1, GAIN0 -> gain_decoder (standard cells) -> segment and peaking switches
  bias: constant-gm beta multiplier with start-up, currents to every block

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - IN
     - analog input
     - Photodiode cathode, anode at VSS. The photocurrent leaves IN.
   * - OUTP, OUTN
     - analog outputs
     - OUTP minus OUTN rises with light. Each output drives 100 fF.
   * - GAIN1, GAIN0
     - digital inputs
     - 1.2 V CMOS, Gray-coded setting. Weak pull-downs select setting 0 when both float.
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 85 C
   * - Photodiode
     - 0.5 pF with 50 Ohm in series (2.5 pF is the stretch case)
   * - Mean photocurrent
     - 0 to 0.25 mA, returned into IN by the DC servo (the power bench also runs 0.5 mA)
   * - Signal at the minimum setting
     - up to 0.5 mA pp at 100 MHz within 1 dB of compression
   * - Load on each output
     - 100 fF

Gain settings
-------------

.. list-table::
   :header-rows: 1

   * - GAIN1
     - GAIN0
     - Setting
     - Gain segments closed
     - Peaking pair
   * - 0
     - 0
     - 0 (minimum)
     - three
     - off
   * - 0
     - 1
     - 1
     - two
     - off
   * - 1
     - 1
     - 2
     - one
     - off
   * - 1
     - 0
     - 3 (maximum)
     - none
     - on

Adjacent codes differ in one pin, so a step between adjacent settings never passes through a third.

Performance
-----------

Every figure in this datasheet is from the CI run of commit 61ce370 (``.ci/run`` in a fresh clone,
which runs ``signoff run`` on both configurations at five corners: tt at 1.20 V and 27 C, ss_cold and
ss_hot at 1.14 V with -40 C and 85 C, ff_cold and ff_hot at 1.26 V with -40 C and 85 C, with the
passives at their worst or best case beside the slow and fast transistors). The receiver benches
simulate the input stage from its extracted layout and every other block from its schematic. The model
rows compare the Verilog-A model, fitted at the same corner, with the transistors.

.. list-table:: Main figures, with 0.5 pF photodiode and 100 fF loads
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - Worst over corners
     - View
   * - Transimpedance at 100 MHz, setting 3
     - at least 60 dBOhm
     - 71.29
     - 70.32 (ff_cold)
     - extracted stage
   * - -3 dB bandwidth, setting 0
     - at least 700 MHz
     - 1744
     - 1501 (ss_hot)
     - extracted stage
   * - -3 dB bandwidth, setting 1
     - at least 700 MHz
     - 1078
     - 905 (ss_hot)
     - extracted stage
   * - -3 dB bandwidth, setting 2
     - at least 700 MHz
     - 974
     - 821 (ss_hot)
     - extracted stage
   * - -3 dB bandwidth, setting 3
     - at least 700 MHz
     - 866
     - 722 (ss_hot)
     - extracted stage
   * - Peaking, largest over the settings
     - at most 1.5 dB
     - 0.52 (setting 0)
     - 1.11 (ss_cold, setting 0)
     - extracted stage
   * - Input-referred noise, 1 to 700 MHz, setting 3
     - at most 250 nA
     - 195.7
     - 213.8 (ff_hot)
     - extracted stage
   * - Gain range at 100 MHz, setting 3 over setting 0
     - at least 18 dB
     - 19.87
     - 19.23 (ss_hot)
     - extracted stage
   * - Compression of 0.5 mA pp at 100 MHz, setting 0
     - at most 1 dB
     - 0.33
     - 0.96 (ss_cold)
     - extracted stage
   * - Power, idle
     - at most 8 mW at tt
     - 6.37
     -
     - extracted stage
   * - Smallest and largest step between adjacent settings
     - 4 to 8 dB
     - 6.17, 7.13
     - 5.82 (ff_hot), 7.25 (ff_cold)
     - extracted stage
   * - Eye of a 1.25 Gb/s PRBS7, 20 uA pp, setting 3
     - at least 50%
     - 98.0
     -
     - extracted stage
   * - Balance, amplitude and phase, 20 mismatch samples
     - at most 1 dB, 10 deg
     - 0.73, 3.38 (worst sample)
     -
     - extracted stage
   * - Peaking with 0.25 mA of mean photocurrent
     - at most 1.5 dB
     - 0.86 (setting 3)
     - 1.13 (ff_cold, setting 3)
     - extracted stage
   * - Phase margin: regulation, CMFB, DC servo
     - at least 45 deg
     - 54.6, 87.7, 85.6
     - 50.7 (ss_cold), 86.4 (ff_hot), 75.3 (ss_cold)
     - extracted stage
   * - Bias start-up
     - at most 10 us
     - 0.69
     - 1.52 (ss_cold)
     - schematic
   * - Bandwidth with a 2.5 pF photodiode (stretch)
     - at least 300 MHz
     - 390 (setting 2)
     - 338 (ss_hot, setting 2)
     - extracted stage
   * - Model bandwidth against the transistors, settings 0 to 3
     - at most 10%
     - 0.71, 0.78, 0.86, 3.05
     -
     - model
   * - Eye of the same PRBS7 through the model (stretch)
     - at least 50%
     - 97.2
     - 94.0 (ss_cold)
     - model
   * - Decoder: bench failures, unknown outputs after reset
     - 0
     - 0, 0
     -
     - RTL in Icarus
   * - Decoder: setup and hold slack, route violations
     - at least 0 ns, 0
     - 1.36 ns, 0.17 ns, 0
     -
     - routed netlist

Power
~~~~~

.. list-table::
   :header-rows: 1

   * - Mean photocurrent
     - Supply power at tt
   * - 0 (idle)
     - 6.37 mW
   * - 0.25 mA
     - 6.81 mW
   * - 0.5 mA
     - 7.14 mW

The DC servo sources the mean photocurrent from VDD, so light adds a little more than its own current
to the supply current. The table is at setting 3. At setting 0 the input devices' copies draw
0.25 mA more, 6.67 mW idle at tt, the most of the four settings.

Low-frequency corner
~~~~~~~~~~~~~~~~~~~~

The DC servo returns the mean photocurrent into IN and nulls the output offset, which gives the
response a high-pass corner. Its loop gain rises with the servo's own current, so the corner moves up
with light.

.. list-table:: -3 dB corner below 100 MHz, kHz, worst over corners
   :header-rows: 1

   * - Setting
     - Dark
     - 0.25 mA of mean photocurrent
   * - 0
     - 27.6 at tt, 51.4 (ss_cold)
     - 64.6 at tt, 76.4 (ff_cold)
   * - 1
     - 93.6 at tt, 105 (ff_cold)
     - 137 at tt, 164 (ff_cold)
   * - 2
     - 108 at tt, 129 (ff_cold)
     - 211 at tt, 263 (ff_cold)
   * - 3
     - 136 at tt, 185 (ss_cold)
     - 346 at tt, 438 (ff_cold)

A run of seven equal bits of a 1.25 Gb/s PRBS7 lasts 5.6 ns and droops by 1 - exp(-2 pi f 5.6 ns),
which is 1% at 285 kHz, the project's limit for these rows. At setting 3 in light the corner is above
it at tt, ff_cold and ff_hot, and that row stands on the pending list.

Light, supply and input range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A link runs in ambient light, a gain loop changes the setting while data flows, and a microcontroller's
supply carries ripple. These rows are the project's own, run at the five corners on the extracted stage.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - Worst over corners
   * - Input-referred noise, setting 3, 100 uA of mean photocurrent
     - at most 250 nA
     - 223.2
     - 240.7 (ff_hot)
   * - Supply rejection at the outputs, setting 3, 100 kHz to 100 MHz
     - at least 20 dB
     - 20.5
     - 20.1 (ff_cold)
   * - Supply rejection at the outputs, setting 3, 100 to 700 MHz
     - at least 0 dB
     - 1.7
     - 0.3 (ss_cold)
   * - 1 dB input point, setting 0, uA pp
     - at least 500
     - over 1000
     - 896 (ss_cold)
   * - 1 dB input point, setting 1, uA pp
     - at least 250
     - 161
     - 104 (ss_cold)
   * - 1 dB input point, setting 2, uA pp
     - at least 120
     - 176
     - 112 (ss_cold)
   * - 1 dB input point, setting 3, uA pp
     - at least 60
     - over 120
     - over 120
   * - Eye of a 0.5 mA pp 1.25 Gb/s PRBS7, setting 0
     - at least 70%
     - 94.5
     - 83.2 (ss_cold)
   * - Servo current step between adjacent settings, dark and 0.25 mA
     - at most 3 uA
     - 5.67
     - 10.30 (ff_hot)
   * - Output offset after a step between adjacent settings, 0.25 mA
     - at most 5 mV
     - 8.01
     - 18.51 (ff_hot)
   * - Settling of a tone after the same steps
     - at most 2 us
     - 0.1
     - 0.2 (ff_hot)
   * - Balance of the input stage's outputs at 100 MHz, setting 1, no mismatch
     - at most 1 dB, 10 deg
     - 0.04, 3.7
     - 0.68 (ss_hot), 5.0 (ss_cold)
   * - The same, setting 2
     - at most 1 dB, 10 deg
     - 0.01, 5.2
     - 0.80 (ss_hot), 6.2 (ss_cold)
   * - The same, setting 0
     - at most 1 dB, 10 deg
     - 18.2, 174
     - 32.1 (ss_cold), 177 (ss_hot)
   * - Supply power in the dark, largest over the settings
     - at most 8 mW at tt
     - 6.67 (setting 0)
     -

The photocurrent's own shot noise over the same band is 149.7 nA at 100 uA and is not counted in the
noise row. The noise rises with the mean because the DC servo's output devices carry it. At ss_hot it
reaches 250 nA a little below 200 uA of mean (251.7 nA at 200 uA and 258.8 nA at 250 uA). The 1 dB points are taken with
the tone on a mean of the largest tone's half, and a setting that stays within 1 dB up to twice its
limit reads that size.

Open items
~~~~~~~~~~

Nine rows miss in this run and stand on the pending list (``signoff/pending``) with their reasons:

- At setting 0 the input stage's outputs are not balanced: 15.6 to 32.1 dB apart and 162 to 177 degrees
  from antiphase at 100 MHz with no mismatch, against 1 dB and 10 degrees. The antiphase current falls
  short there, and restoring it raised the compression at 0.5 mA pp above its limit.
- The amplitude balance over 20 mismatch samples at ss_cold, setting 3, reaches 1.24 dB, with 2 samples
  over 1 dB. At tt the specification's 20 samples stay within 0.73 dB.
- After a step between adjacent settings in 0.25 mA of light, the output offset reaches 8.0 to 18.5 mV
  against the project's 5 mV, and the servo's current moves by up to 10.3 uA against 3 uA.
- The low corner at setting 3 with 0.25 mA of mean photocurrent is 246 to 438 kHz against 285 kHz.
- The 1 dB input points of settings 1 and 2 fall to 104 and 112 uA pp at ss_cold, against 250 and 120.
- The gain stage's tail leaves saturation at setting 0 at ss_hot (-13.2 mV of margin) and keeps 37.9 mV
  at ff_hot, against 50 mV.

The servo's reserve row is taken at setting 3. At settings 0 and 1 in the dark the servo's sink runs out
in some mismatch samples at tt and ss_cold, and the output offset is then not nulled.

The crossings outside the signed-off corners (``doc/crossings.rst``) add two more: the nominal balance
reaches 1.03 dB at ss, 1.26 V and -40 C, and the booster's saturation margin 31.7 mV at ss with bcs
passives and 85 C (the Crossings document, run of commit 5714234 by ``make crossings``). They were not
run again on this commit.

Plots
~~~~~

.. figure:: datasheet_transimpedance.png

   Differential transimpedance of the four settings at tt.

.. figure:: datasheet_noise.png

   Input-referred noise density at setting 3, tt.

.. figure:: datasheet_noise_light.png

   Input-referred noise at setting 3 against the mean photocurrent, tt and ss_hot.

.. figure:: datasheet_eye.png

   Eye of a 1.25 Gb/s PRBS7 of 20 uA pp at setting 3, tt, from the transistors and from the model.

.. figure:: tia_input_layout.png

   The drawn input stage, 74.32 um by 568.17 um (42227 um2).

Using pontia in a deck
----------------------

The receiver as transistors is one file, ``pontia.spice`` at the repository root, which holds every block
as its schematic and the top level ``pontia_rx``. A deck adds the kit's model lines itself:

.. code-block:: spice

   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
   .include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
   .include /path/to/pontia/pontia.spice

   Vdd vdd 0 1.2
   xrx vdd 0 in outp outn gain1 gain0 pontia_rx

   .control
   pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
   pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
   pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
   .endc

``examples/receiver_ac.sp`` is a whole deck of this kind, with a photodiode, the loads and the gain pins,
and prints the transimpedance at 100 MHz at setting 3. The slow corners pair ``mos_ss`` with
``res_wcs``, and the fast corners ``mos_ff`` with ``res_bcs``.

The behavioural model is ``model/pontia_rx.va``, with the same pins in the same order. Its parameters
are fitted at each corner by the model bench, which writes them as a ``.model`` card named
``pontia_fit`` into its run folder (``spec/model/CORNER/pontia_fit.spice`` of a signoff run). To use it:

.. code-block:: spice

   .include pontia_fit.spice
   Nrx vdd 0 in outp outn gain1 gain0 pontia_fit

   .control
   pre_osdi pontia_rx.osdi
   .endc

after ``openvaf model/pontia_rx.va -o pontia_rx.osdi``. The model's outputs already include the 100 fF
next-stage load, so a different load changes nothing in it. It holds IN at the dark operating point and
returns the mean photocurrent through an integrator, so its low corner is set, not its shape below it.

The Results section that follows is written by ``python3 -m pontia.results`` from the same run's
``spec/values.csv`` files. It gives every row with its limit, its figure at each corner, its status
against the pending list and its view.

.. include:: results.rst
