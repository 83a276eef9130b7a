Design notes
============

Each entry is a design failure met while building pontia, with its cause and the fix. Figures name the
run that gave them: ``signoff sim`` of one bench at one corner, or the whole ``signoff run`` of CI.

Input stage, first cut
----------------------

**The antiphase branch could not be balanced with a mirror.** The plan mirrored the regulation pair's
non-inverting half into MN1B with a ratio N = 2/(gm2 Zin). At the planned Zin near 30 Ohm that asks for
N near 7 and several mA in MN1B. We dropped the mirror. MN1B is driven at its gate from the pair's other
drain D2B, and its source node F is held by MF, whose gate sits on MN1A's gate node D2A. MN1B is sized
for the pair's gain below 2, and the stage balances within 0.7 dB over 20 mismatch samples at tt.

**The tail's noise came out as differential noise.** With MP2B on a low-pass replica of IN, only the IN
side of the pair was inside a loop. That loop rejects the tail's common-mode current by moving IN, which
the antiphase side then copies as signal. A current at the tail reached the output with 0.8 of the
photocurrent's weight, and the stage's noise was 566 nA at tt (first cut). We moved MP2B's gate to F, so
the pair compares IN with the antiphase source and both sides see the tail alike. The tail's weight fell to
0.06 at 10 MHz, and the receiver's noise to 401 nA at tt. The replica network RF1 and CF1 is gone with
it, along with the gate-leakage noise of its 10 pF MOS capacitor.

**A loop break at D2A found no crossing.** D2A carries the negative loop through MN1A and IN and the
positive loop through MF and F, and the two nearly cancel there, so ``|T|`` stayed below 0.6. The
stability bench now breaks the regulation loop at the pair's gate on IN, where the booster senses the
input (crossing near 720 to 800 MHz at tt, margin 101 to 146 degrees over corners). The F side is broken too, and its
peak ``|T|`` (below -13 dB) is printed to show that it cannot ring.

**The DC servo amplifier could not reach the servo device.** A PMOS source on IN needs its gate near
VDD - 0.45 V, above the output range of an amplifier whose inputs sit near 0.5 V. The servo current is
now an NMOS current mirrored into a PMOS source, so the amplifier's output sits at an NMOS gate voltage.

**The servo integrator was limited by gate leakage.** A 10 pF MOS capacitor on the integrator node drew
about 7 nA at 0.24 V, while the amplifier's output carried 80 nA, so the loop settled on an 8 mV offset.
We replaced the integrator by a single-stage amplifier followed by a 500 kOhm RC low-pass. The capacitor
is an NMOS at about 0.35 V, which leaks near 1 nA where a PMOS to VDD leaks 50 to 190 nA.

**The servo had no crossing at setting 0.** Sensing S2DP minus S2DN, the servo's plant at setting 0 is
the gain segments' differential resistance, about 45 Ohm, and the loop gain stayed at 0.92 at ff_hot in
the dark, so the stability bench found no crossing. A cascode on the amplifier's mirror did not help,
because the filter node must sit at an NMOS gate voltage near 0.35 V and leaves the cascode in triode.
Two changes fixed it. The servo now senses the receiver's outputs through 200 kOhm, which brings the gain
stage's 6 dB into the loop and removes the divider's 6 dB loss (and nulls the output offset, not just the
input stage's). At setting 0 a switched 3.3 kOhm sink adds 0.1 mA through IN, which raises the servo's
own transconductance there, where its noise does not count. A sixfold servo output device is switched in
with the sink and carries its current, because a plain sink left MN1A 0.1 mA short for the tens of
microseconds the servo takes to settle, and the receive bench read the step into setting 0 0.55 dB too
large. The servo crosses between 7.7 kHz (setting 1, dark) and 142 kHz (setting 3, with a 0.25 mA mean) at
tt, in the CI run of e7fb381. The highest crossing lies above the 100 kHz start of the AC sweeps, so
those sweeps begin on the servo's high-pass slope, and its bump stays below 0.3 dB. On-chip
RC cannot reach the millisecond time constant that the plan's 10 kHz crossing at every setting would
need at the highest setting.

**The sense amplifier's gate capacitance loaded the outputs.** With 8 um by 8 um input devices on OUTP
and OUTN, the bandwidth at setting 3 fell from 920 to 675 MHz. The 200 kOhm resistors and 2 um by 4 um
devices keep the load off the outputs, and a servo bump of 0.7 dB near 500 kHz fell to 0.3 dB.

**The IN sink was too small for the servo.** At first the sink carried less than MN1B's current, so the
servo, which can only source current into IN, cut off and left 25 mV between S2DP and S2DN. The sink now
carries MN1B's current plus a standing servo current of 8 to 22 uA over corners (second review, case 4,
kept as a goal on the op bench). A longer sink (860 Ohm) cut the servo off again, at every corner.

**Power-up.** The power-up bench ramps the supply from 0 V in 10 ns with every node at 0 V, once with the
servo filter at 0 V and once charged to 1.1 to 1.3 V by a bench current pulse, since ``.ic`` does not reach
that node. The receiver settles in 19 to 26 us at every corner from both starts (second review, case 3).

**The booster pair has too little headroom.** MN1A's gate sits one MN1A Vgs above IN and the pair's tail
one pair Vsg above it, so the pair's drain-source voltage is its Vsg less MN1A's Vgs, whatever IN is.
The op bench finds the saturation margin between -85 mV (ff_hot) and 37 mV (ss_cold), against the 50 mV
of the plan. A longer MN1A (L = 0.3 to 0.5 um) gains 25 to 60 mV but costs 15 to 40% of the bandwidth at
setting 3, and a narrower pair gains 15 mV. PMOS followers from D2A and D2B to the NMOS gates gave
300 to 450 mV of margin on a scratch copy, but moved IN up by 60 to 180 mV and took the tail out of
saturation, so they need the loads resized with them. The row stays on the pending list.

Input stage, reworked for noise
-------------------------------

The first cut could not reach the noise row, so the stage was reworked as follows.

- MN1A (5 um, L = 0.13 um, strong inversion) is the common-gate device on IN.
- The booster is the PMOS pair MP2A and MP2B on a mirror load (XMLA, XMLB). Its output D2A drives MN1A's
  gate GA through a PMOS follower (XMFA) whose bulk sits on its own source.
- MP2B's gate sits on VREF, a filtered reference, and no longer on F.
- MF copies GA onto F, the source of the antiphase device MN1B, and MN1B's gate GB is held by a replica
  (XMRB, with its source on F) through a 200 kOhm and 6 pF low-pass.
- MN1A is therefore driven at its gate from the booster and at its source by the photocurrent, and MN1B
  is driven at its source from MN1A's gate.

The small-signal figures that set the sizes are the following, where gm1 is MN1A's transconductance, A
the booster's gain from IN to GA and alpha the gain from GA to F.

- Booster gain: A = gm2 / (gds2 + gdsL) x beta, with beta the follower's gain. At tt the operating point
  gives gm2 = 9.09 mS, gds2 + gdsL = 0.64 mS and beta near 0.95, so A = 13.4. The op bench reads 12.2 at
  100 MHz.
- Input impedance: Zin = 1 / (gm1 (1 + A)) = 91 Ohm for gm1 = 0.83 mS. The zin probe reads 92 Ohm at
  100 MHz.
- Input pole: 1 / (2 pi (Cpd (Rs + Zin) + Cin Zin)), with Cpd = 0.5 pF and Rs = 50 Ohm.
- Balance: iB / iA = alpha gmB A / ((1 + A) gm1), with alpha = gmF / (gmF + gmbF + gmB + 1/RF).
  The operating point gives alpha = 0.485 (0.482 simulated) and iB / iA = 0.976, which is -0.21 dB.
  The balance bench reads -0.11 dB.
- Noise weights, input referred:

  - the booster's input noise vn counts with (gm1 + Y_IN), since the regulation loop cancels it on
    the MN1A side but not in the antiphase current;
  - MN1A's channel noise counts with one half;
  - the IN sink counts as 4kT I / V_IN;
  - each output load counts as sqrt(4kT / RL) / 2.

  MN1B, MF and RF, the mirror load, the follower and the DC servo are left out of this sum. The noise
  bench's shares on the schematic at tt (commit 0fed0c9) give MN1B 45 nA, the mirror load 56 and
  48 nA and the follower 24 nA. The servo's share is in its own section. At tt the sum above
  gives 49 nA for MN1A (simulated 57), 54 nA for each pair device (simulated 84 and 76, the
  rest being induced gate noise), 61 nA for the IN sink (60) and 54 nA for each load (53 and 48).
- Headroom: the pair's tail needs VDD - IN - Vsg2 above its saturation voltage. VREF is 0.44 of VDD less
  the Vsg of a replica of the pair (XMPR), so the tail keeps (1 - 0.44) (VDD - Vsg2) whatever the corner.
  The same chain sets MN1B's current and the IN sink's, so the servo's standing current stays within
  19 to 25 uA over the corners.

Every figure above is from ``signoff sim`` of the op, ac, balance and noise benches at tt on the schematic
of commit 0fed0c9.

**The antiphase current carried the booster's noise at the full weight of Zin.** In the first cut the
antiphase current came from the booster's output. The booster's input noise therefore reached the output
with a weight near gm1 in parallel with gmF. With the booster's gain of 1.2 to 2 that weight could not fall
without losing the input pole. A mirror load raises A to 10.7 to 13.0 over corners, so gm1 could fall from
about 6 mS to 0.83 mS at the same input impedance.

**The pair's second gate on F made a positive loop.** With a gain of ten, the path from GA through MF to F
and back into MP2B closes a positive loop with a gain near A times alpha, which latches. MP2B now sits on
VREF, so that path is open. The stability bench has no F loop left to break.

**The antiphase device's gate filter was wired with its gate on VSS.** GB then followed F, and the noise
of the 200 kOhm resistor reached the output at 303 nA (noise bench, tt). The MOS capacitor is now wired
with its gate on GB.

**A resistor-referenced VREF left the tail in triode at ss_hot.** VREF as a bias current times an rppd
resistor rose with temperature, and IN reached 0.34 V at ss_hot, where the tail's margin fell to -79 mV.
VREF now follows VDD less a replica of the pair's Vsg, and the tail keeps 67 mV at ss_hot.

**A low-Vth follower was not enough for the input pole at ss_hot.** With the follower's bulk on VDD its
body effect cost about 20% of A. At ss_hot the receiver's bandwidth at setting 3 was 757 MHz. With the
bulk on its own source it is 877 MHz, and A rises from 7.9 to 10.2.

**The mirror load's own pole limited the booster.** At L = 1 um the mirror's gates put about 1.5 pF on
D2B, and the mirror's half of the gain rolled off near 500 MHz. At L = 0.6 um it is out of band.

**A 0.5 mA pp photocurrent cut both input devices off at setting 0.** With 80 uA in each input device, a
0.25 mA swing either way turns them off, and the compression bench read 1.53 dB at tt. At setting 0 an
extra IN sink (XRIN0) and three more antiphase devices (XMN1B0) are switched in, and an extra F sink keeps
F's level. Compression is 0.31 dB at tt. Noise does not count at setting 0.

**At setting 0 the regulation loop's margin fell to 46 degrees.** With four times the current, gm1 doubles
and the loop crosses higher. A 2 kOhm resistor between D2A and D2B, switched in at setting 0 only, halves
the booster's gain there. The smallest margin is now 56 degrees, at ss_cold and setting 3.

**The balance drifted with temperature.** MN1A runs in strong inversion and MN1B in moderate inversion, so
their transconductances per current do not drift alike. Nominal balance runs from -0.47 dB (ff_cold) to
+0.41 dB (ss_hot) after MF was widened to centre it.

**The replica chain's copy drifted with the supply.** XMPRB copies the chain current with its drain
near 0.6 V, while XMPR's sits at its own Vsg. At L = 0.2 um the copy ran 5% low at ss_cold and 3% high
at ff_hot, which moved MN1B's current against the IN sink's and the servo's dark current over 4 to
19 uA. At L = 0.4 um the spread is about half. MN1B's own ratio to its replica still moves by -14% to
+7% over corners, from the replica's lower drain voltage. A cascode or a follower that would match the
drains ran out of headroom at ss_cold.

**Gain steps to and from setting 0 moved GA and F.** With only an extra IN sink and MN1B copies at
setting 0, MN1A carried four times its current, GA rose by about 0.12 V, MF's current doubled and F
moved by 35 mV. MN1B's gate filter cannot follow F within the step, so MN1B's current jumped, and the
gain-step bench read 30 to 80 mV of output offset with 0.25 mA of light (``signoff run`` of commit
1403774). Three copies of MN1A are now switched in at their source, which keeps MN1A's density, GA and
F, and also keeps the level-shift source saturated at setting 0 (66 mV at ss_hot, scratch op run).

**The extra IN sink at setting 0 was too large.** At 1.2 kOhm it took 64 uA more than MN1B's copies, and
the servo had to move by that much at every step to and from setting 0. At 1.6 kOhm the servo's dark
current at setting 0 differs from setting 3's by -0.5 to +26 uA over corners (scratch op runs, schematic).

**The input impedance peaked against the photodiode at settings 0 to 2.** The booster's pole makes the
input impedance rise towards 1 GHz. At setting 3 the outputs' own pole hides it, but at lower settings
the extracted stage peaked by up to 1.8 dB at ss_cold. A 4 kOhm resistor switched between D2A and D2B
at settings 0 to 2 cuts the booster's gain by a third there, and a 2 kOhm one more at setting 0. Peaking
is at most 0.92 dB on the extracted stage (ac at tt, ss_cold and ss_hot).

**The extracted stage simulated slowly.** Magic's netlist has one instance per finger, 522 in all, and
the gain-step bench took over 8 minutes a corner. The tail, its mirror and the level-shift source now
use 8 um fingers and the VREF capacitor 12.5 um fingers, 383 instances in all.

**The peaking control acts in two places, both switched by the gain code.** At setting 3 a cross-coupled
pair with switched source capacitors cancels about 50 fF of each output's capacitance, where the loads are
highest and the output pole lowest. At settings 0 to 2, where the outputs no longer hide the input's
rise, a resistor across the booster's outputs shifts the zero of the booster against the input pole
(see the entry on the input impedance). The figures below are the ``ac`` bench at tt on the extracted
stage, from the run folder of the ``signoff run`` of commit ca802c3, and from copies of it in which each
part's switches were held off (not committed).

=======================  ==============  ==============  ==============  ==============
Bandwidth, peaking       Setting 0       Setting 1       Setting 2       Setting 3
=======================  ==============  ==============  ==============  ==============
with both parts          1714 MHz, 0.46  1026 MHz, 0.17  945 MHz, 0.13   900 MHz, 0.48
without the output pair  1714 MHz, 0.46  1026 MHz, 0.17  945 MHz, 0.13   870 MHz, 0.25
without the booster cut  1724 MHz, 1.23  1093 MHz, 1.45  1029 MHz, 0.94  900 MHz, 0.48
=======================  ==============  ==============  ==============  ==============

Peaking is in dB. A larger output pair adds its own capacitance and gave no more bandwidth at setting 3,
whose response is set by the input pole more than by the outputs.

DC servo
--------

The servo senses OUTP and OUTN through 200 kOhm, amplifies the difference in a PMOS pair whose NMOS
mirror is cascoded on its output side, and drives SG. SG carries the loop's dominant pole (XCI, 18 pF,
with the zero of XRZ in series). A differential NMOS pair compares SG with VREF and turns it into a
control current Ic out of a 120 uA tail. Ic drives four outputs on IN:

- a fine PMOS source with 8 kOhm of degeneration on each side and a 2 MHz RC on its gate, which
  carries the dark current with low noise,
- a coarse PMOS source, 6.25 (Ic - 44 uA), which is off in the dark and carries the mean photocurrent
  up to 0.25 mA, with a low-pass of 0.7 to 1.3 MHz on its gate,
- an overflow PMOS source, 12.5 (Ic - 100 uA), with a 60 kHz low-pass on its gate, which takes the
  mean beyond what the coarse source's gate range allows (0.5 mA at tt),
- an NMOS sink, 6 (4 uA - 4 Ic), which is off above Ic = 1 uA and lets the servo pull current out
  of IN where mismatch asks for it.

Every mirror of the bias block's current hangs on a gate node filtered at about 30 kHz (IBF), and the
transconductor's tail gate (NBF) and VREF are filtered too (Noise in light).

The servo therefore drives both ways. Nothing on IN is switched with the gain code, so SW3 and SW3B are
no longer used inside the cell. The setting-0 boost of the first cut is gone because the cascoded
amplifier gives the loop a DC gain of 5 or more at setting 0.

**Loop gain.** With the amplifier's transconductance gm1 and output resistance ro, the pair's
transconductance gc = gmA gmB / (gmA + gmB), the output path's current gain K and the receiver's DC
transimpedance Zt(g) from IN to OUTP - OUTN at setting g, the loop gain is ::

  T(s) = gm1 (ro || (RZ + 1/(s C))) gc K Zt(g)

which crosses unity near fc = gm1 gc K Zt(g) / (2 pi C). K is 1 in the dark (fine source), about 6
once the coarse source is on and 24 in the sink's range. At tt the op bench gives gm1 = 14.7 uS, ro = 15.6 MOhm,
gc = 0.174 mS and a C of 15.3 pF (XCI is only partly inverted at 0.28 V). A scratch deck with the servo
replaced by a fixed current gives Zt = 163, 343, 737 and 1644 Ohm at settings 0 to 3.

=============  ===========  ===========  ===========  ===========
Setting, dark  T, expected  T at 1 Hz    fc expected  fc simulated
=============  ===========  ===========  ===========  ===========
0              6.5          5.3          4.3 kHz      3.5 kHz
1              13.7         11.2         9.1 kHz      7.5 kHz
2              29           24           19.6 kHz     16.2 kHz
3              65           54           43.7 kHz     36.2 kHz
=============  ===========  ===========  ===========  ===========

The simulated figures come from the stability bench at tt, on the first cut of the servo, whose dark
loop the present one keeps. The expression reads 21 to 24% high throughout. With 0.25 mA of mean
photocurrent the loop gain is about 10 times the dark one (next paragraph). The smallest margin over
all settings, dark and with the mean, swept from 1 Hz, is 76.3 deg at ss_cold, 80.1 deg at ff_cold,
85.4 deg at tt and ss_hot and 86.3 deg at ff_hot, each with the mean at setting 0 or 3 (stability
bench at each corner, commit 35bec02). The servo's own noise in the dark is 28.4 nA at tt and 30.7 nA
at ss_hot (noise bench at the same commit, all of the servo's devices summed from the run folder's
contributions), mostly the fine source and its degeneration.

**Loop gain in light.** Broken at SG, the loop is ::

  T(s) = gm1 Zf(s) S Zt(s) / ((1 + s/ps) (1 + s/pk)),   Zf = ro || (RZ + 1/gw + 1/(s C))

with S = dI/dSG = gc (Kf + Kc) the slope from SG to the current into IN, Kf the fine source's gain from
Ic and Kc the coarse source's, 1/gw the impedance of CW's diode XMNW, ps the sense pole (200 kOhm
against the sense pair's gates, near 8 MHz) and pk the pole of the output path in use: the fine gate's
RC at FG (2 MHz) in the dark, the coarse gate's RC at YG in light (0.7 MHz at 0.1 mA, 1.3 MHz at
0.25 mA, the diode's 1/gm being part of its resistance). NQ, the diode that feeds both, is above
9 MHz in the dark and higher in light. Below the zero at 1/(2 pi (RZ + 1/gw) C), T falls as 1/f
and crosses near fc = gm1 S Zt / (2 pi C). Above it T levels off at gm1 (RZ + 1/gw) S Zt until pk and
ps take it down, and there the phase passes -150 deg. The lit response peaks when that level is
still high near those poles, since ``|1 + T|`` then falls below 0.84 (1.5 dB).

The dark loop has Kc = 0 and Kf = 1, and crosses at 4 to 125 kHz, far below the zero. In light the
old servo's slope was 26 times the dark one, because the coarse mirror added Kc = 25 once Ic passed
30 uA, while gc moved little (XMTA went from 7.5 to 40 uA, out of the 55 uA tail). With
RZ + 1/gw = 25 kOhm the level above the zero stayed near 1 up to 5 MHz, and ``|T|`` was still 0.54 at
-158 deg there (stability, tt, setting 3). The slope cannot simply be made constant. SG must stay
between the cascode's lower limit in the dark and the sense pair's saturation in light, and XCI's
leakage, which becomes an output offset of I/gm1, rises with SG. The mean has to fit into about
0.2 V of SG, so the slope in light must be near 1 mS or more, 6 to 12 times the dark one. We therefore
cut the coarse gain to 6.25 with a 120 uA tail (Ic reaches 60 to 80 uA with the mean), and cut
RZ + 1/gw from 25 to about 4.7 kOhm (XRZ 3 kOhm, and CW's diode at 20 uA instead of 5 uA; XRZ is
4.5 kOhm since the noise rework, Noise in light). The scratch op at tt, setting 3, dark and at 0.25
and 0.26 mA, gives:

============================  ===============  ================
Quantity at tt, setting 3     Old servo        Servo of 6027279
============================  ===============  ================
Slope S in the dark           166 uS           186 uS
Slope S with 0.25 mA          4.31 mS          2.29 mS
gc with 0.25 mA               203 uS           389 uS
Kf + Kc with 0.25 mA          21.2             5.9
Ratio of slopes               26               12.3
T ratio at 10 kHz (bench)     21.2             10.0
abs(T) at 1 MHz with 0.25 mA  1.86             0.34
Smallest abs(1 + T), lit      0.54 at 4.4 MHz  0.93 at 6.3 MHz
============================  ===============  ================

The ratio of ``|T|`` lit to dark at 10 kHz comes from the stability bench at tt, setting 3. The slopes
predict it within 23% (Zt and XCI differ between dark and light by the same factor 0.8 in both
servos). The remaining ratio of 10 keeps the lit low corner at setting 3 above 285 kHz: a tenfold
dark crossing of 29 to 66 kHz. The servo of commit 35bec02 has the same slopes within 3%: 182 uS in
the dark and 2.33 mS with 0.25 mA (gc 373 uS, Kf + Kc = 6.25), a ratio of 12.8 (scratch op at tt,
setting 3). Candidates that we rejected by analysis:

- A resistor-degenerated pair with a larger tail, for a linear Ic. It needs about 0.3 V of drop
  under a gate at 0.4 to 0.6 V, which the pair and its tail do not have.
- A coarse path slowed on purpose. The lag and lead it adds stay clear of the crossing only if its
  pole sits below fc / (1 + Kc), 100 to 200 Hz at setting 0, which asks for about 10 MOhm and 100 pF.

The attempts, each on ac_lit unless named otherwise:

1. Coarse gain 4 (XMPC 16 times XMPCD, XMPL 9 uA), tail 150 uA, the Ic mirrors doubled. In the dark
   XMTA carried 7 uA of 150 and SG fell to 0.31 V, with XMSC 27 mV and XMTT 31 mV into triode (op,
   tt). VREF was raised by 0.1 V (XRR 350 kOhm).
2. The same with VREF raised. The peak at setting 3 fell from 5.3 to 2.0 dB and the low corner from
   1959 to 1074 kHz at tt, with the lit to dark ratio at 7.1 (stability, tt). The level above the
   zero was still too high, with ``|1 + T|`` at 0.80 near 6.6 MHz.
3. XRZ 6 kOhm as well. Peaking was 1.21 dB or less at the five corners and the setting-3 corner 293 to
   490 kHz, but SG reached 0.70 V with the mean at ss_hot, 20 mV from the sense pair's triode edge,
   and the lit output offset rose from 5.0 to 7.8 mV at ff_hot (scratch op), since XCI leaks more at
   the higher SG.
4. Coarse gain 6.25 (XMPC 25 times XMPCD), tail 120 uA, XRR 330 kOhm, XRZ 6 kOhm. The lit offsets fell
   back to 0.9 to 6.8 mV (scratch op, five corners), but the peak at setting 3 rose to 1.67 dB at
   ff_cold and 1.65 dB at ff_hot. XRR at 300 kOhm had left XMSC 12 mV into triode in the dark at
   ff_hot (op).
5. XRZ 3 kOhm. The peak at setting 3 was 1.37 dB at ff_cold.
6. CW's diode at 20 uA. At 5 uA it had been about 7 kOhm of the zero's resistance. The peak at
   setting 3 fell to 0.73 dB at ff_cold, and the lit low corners now read 62 to 453 kHz. XRZ at
   1 kOhm gave 0.56 dB at ff_cold but raised the peaks at settings 1 and 2, so it stays at 3 kOhm.

Attempts 1 to 6 share one cause of the remaining miss, the slope that the SG range imposes. The lit
low corner at setting 3 stays on the pending list.

**Standing current.** Over 20 mismatch samples at ss_cold the servo's net current spans 5.5 to
26.5 uA (servo_op bench on the servo reworked for light). The first cut could only source, and
it cut off in three such samples (review of the first cut, F4). Now the sink takes over below zero.
Its full scale is six times XMPT, so the current that the servo can still take out of IN
(servo_reserve_ua) is 20.7 to 41.8 uA over the same samples. The
servo_reserve row asks for 10 uA in every sample.

**Headroom at ff_hot.** VREF is one mirror Vgs plus 0.33 V. SG sits 0.05 to 0.31 V under it in the
dark and at most 0.09 V over it with the mean, so SG tracks the lower limit of the cascoded mirror,
Vgs of XMSM2 plus the saturation voltage of XMSC. The stack from VSS is XMSM2 (0.18 V), XMSC (to SG
at 0.34 to 0.67 V), and from VDD the tail XMST and the pair XMSA. The pair's tail XMTT sits at SG less
the pair's Vgs. A scratch op at ff_hot, setting 3, dark and with 0.25 mA of mean photocurrent, gives
these saturation margins:

==========================  =======  ============
Device                      Dark     0.25 mA mean
==========================  =======  ============
XMST, amplifier tail        -1 mV    -1 mV
XMSA, amplifier pair        439 mV   155 mV
XMSM2, mirror               34 mV    44 mV
XMSC, cascode               24 mV    298 mV
XMTT, transconductor tail   72 mV    129 mV
XMNF, fine diode's pull     710 mV   -159 mV
XMPF, fine source           708 mV   165 mV
==========================  =======  ============

In the dark every servo device except XMST is saturated at every corner, by 24 mV or more (XMSC at
ff_hot, op bench). XMST sits at its saturation edge at ff_hot and 18 mV inside triode at ss_hot, as it
did before the lit rework, since its drain follows the sense pair's common mode and not SG. With the
mean present XMNF leaves saturation by 106 to 194 mV at ss_cold, ss_hot and ff_hot: the fine source
then stops following Ic and the coarse source carries the rest. The lit output offset is 0.9 mV at
ss_cold, 1.7 mV at tt, 2.8 mV at ss_hot and 6.8 mV at ff_hot against 0.9, 1.3, 2.0 and 5.0 mV
before (scratch op, setting 3). SG is then at most 0.67 V, and XMSA keeps 58 mV at ss_hot.

**IN range.** A scratch copy of the input stage with longer XRA and XRB moved IN to 0.30 V (ss_cold)
to 0.53 V (ff_hot), and one with shorter loads to 0.21 to 0.40 V, each with XRIN resized for a dark
standing current near 10 uA at tt. The servo regulated at every corner in both, dark and with
0.25 mA of mean, and with IN at 0.53 V its offset was at most 2.2 mV and its smallest margin 65 deg
(scratch op and stability runs at the five corners). The servo needs IN's sink to carry the common-gate device's current plus 5 to 15 uA in the dark
at every corner: below 2.5 uA of Ic the sink starts, and above 18 uA the coarse source does, both
noisy.

**Gain steps.** The gain_step bench steps between adjacent settings each way with a 20 uA peak-to-peak
tone at 100 MHz on 0.25 mA of mean. The offset row takes the mean over windows of ten tone periods
(100 ns) for 20 us after the step. In the CI run of 6027279 the tone settles within 0.5 dB in 0 to
0.8 us at four corners and in 2.3 us at ss_cold, and the largest offset is 8.1 mV at tt, 19.6 mV at
ss_cold, 10.8 mV at ss_hot, 9.0 mV at ff_cold and 15.4 mV at ff_hot. ``signoff sim`` of the bench at
ff_hot on commit 29cc63f gave the same figures to the last digit and took 11.4 minutes of CPU time
(six transients of 20.2 us with a 2 ns step). The window means of those records show three separate parts:

- the servo's own offset in light, which every step up multiplies by the gain ratio until the loop
  follows,
- an offset on the steps to and from setting 0 (up to -19.6 mV at ss_cold on the step from 0 to 1),
  which decays with the lit loop's time constant and came mostly from a static current gap (below),
- a kick on the step from 2 to 3 (-8.1 mV at tt, -13.2 mV at ss_cold, 0.2 to 1 us after the step).

**The servo's offset in light.** The servo holds OUTP - OUTN at its amplifier's input offset, which
is the current error at SG divided by the sense pair's transconductance gm1. Two currents make that
error in light. XCI's gate leakage Ileak must come out of XMSA, and the mirror's output XMSM2 carries
more than its diode XMSM1, because the cascode holds XMSM2's drain SX 2 to 21 mV above SM. So ::

  Vos = (Ileak + (I_SX - I_SM) - gds_pair dVds_pair) / gm1

The scratch op with 0.25 mA of mean at setting 3 (extracted stage of the CI run of 6027279, the servo
from cells/dc_servo.spice, a 0 V source in series with XCI's gate) gives:

=========  ==========  ===========  ===========  ===========  =============  ==========
Corner     XCI leak    Mirror gap   gm1          Expected     Op offset      SF - CW
=========  ==========  ===========  ===========  ===========  =============  ==========
tt         2.7 nA      7.7 nA       8.48 uS      1.2 mV       1.69 mV        0.41 V
ss_cold    0.2 nA      2.7 nA       7.52 uS      0.4 mV       0.93 mV        0.36 V
ss_hot     2.0 nA      9.5 nA       7.57 uS      1.5 mV       2.77 mV        0.48 V
ff_cold    2.7 nA      5.9 nA       9.44 uS      0.9 mV       1.20 mV        0.34 V
ff_hot     41.5 nA     19.0 nA      9.67 uS      6.3 mV       6.78 mV        0.49 V
=========  ==========  ===========  ===========  ===========  =============  ==========

The expected column leaves out the pair's drain term. It reads within 8% at ff_hot, where the
leakage dominates, 1.3 to 1.4 times low at tt and ff_cold, and 2.4 times low at ss_cold and 1.8
times at ss_hot, where the pair's drain-voltage difference (XMSA 0.30 V against XMSB 0.42 V at
ss_hot, with XMSA 58 mV from triode) is of the same size. In the dark the same op gives 0.12 to 0.34 mV. The leakage alone explains the
miss at ff_hot. A lone copy of XCI at ff_hot leaks 1.8, 6.4, 18 and 44 nA at 0.2, 0.3, 0.4 and
0.5 V across its oxide (seven times more than at tt), and has 14.7, 17.5, 18.9 and 19.8 pF there. In
the dark SF sits 0.21 to 0.25 V above CW at every corner, and at ss_cold XCI is then only about
7 pF, so CW cannot rise. With the mean present SF rises by 0.14 (ss_cold) to 0.28 V (ff_hot),
because the transconductor's pair moves from 3 to 17 uA of its 120 uA tail to 60 to 80 uA.

The leakage term cannot be cut by scaling. For a fixed loop, gm1 / C is fixed, and Ileak / gm1 is
the leakage per farad times C / gm1. Only a lower oxide voltage in light, a device that leaks less
per farad, or a cancellation helps. Letting CW follow SG in light through a copy of Ic lowers the
effective XCI by the same fraction that it lowers the oxide voltage, and to keep the loop positive
that fraction must stay well under one. A PMOS capacitor between SF and VDD sees 0.6 to 0.9 V across
its oxide, and leaks about as much as XCI at 0.5 V. A PMOS whose n-well sits at CW leaked under 1 nA at
ff_hot with its gate 0.2 to 0.9 V above the well, but with its p+ gate it is not accumulated there,
and we did not measure its capacitance.

**Steps up multiply that offset.** The servo's current error sits at IN, so a step multiplies the
output offset by the ratio of the transimpedances until the loop follows. With Zt = 163, 343, 737 and
1644 Ohm at settings 0 to 3 the step from 1 to 2 should read 2.15 times the offset before it. The
records give 2.24 (ff_hot, 6.48 to 14.51 mV), 2.22 (tt), 2.20 (ss_hot), 2.23 (ff_cold) and 2.22
(ss_cold), within 5%, and the steps down halve it. For the 5 mV row the static offset in light must
therefore stay under about 2.2 mV at every corner, before either kick is counted.

**The offset on the steps to and from setting 0 was a static current gap.** We first read it as a
switching kick, because the lit gap on the step from 1 to 2 reached no output. That gap is the
current V_os / Zt(g) with which the servo holds its own offset in light at each setting, so it is the
ratio term above seen from the input (Gain steps and input range). The gap on
the steps to and from setting 0 is a different one. Operating points of the receiver at settings 0
and 1 give the servo's current into IN as 43.9 against 18.2 uA in the dark at ss_cold, and 290.4
against 266.2 uA with 0.25 mA of mean (review of commit 408bbfe, G2). A step from 0 to 1 in light
then read -17.2 mV, where the gap times setting 1's transimpedance at 1 MHz (728 Ohm) predicts
17.6 mV. The cause was XRIN0, a resistor whose current follows V(IN), against the antiphase copies,
whose current follows the short input devices' drain voltage. The setting-0 branch was reworked as
the next section describes, which also covers the operating point at ss_cold.

**Attempts on the static offset.** Each was checked in the scratch op at the five corners, dark and
with 0.25 mA of mean, and neither was committed.

1. A longer cascode and bias diode (XMSC and XMCB at 16 um by 4 um, from 8 um by 2 um), to hold SX at
   SM when SG rises in light. SX still rose by 8 mV at ff_hot and the offset in light moved from
   6.78 to 6.67 mV. The rise is therefore not the cascode's own output conductance, and we have not
   found its cause.
2. A copy of XCI from XMSB's drain SMT to CW, so that the mirror's side draws a matching leakage.
   The offset in light fell to 4.68 mV at ff_hot, but the dark offset there went from 0.34 to
   -1.80 mV, since SMT sits near 0.55 V in the dark and in light alike while SF moves by 0.28 V. It
   also adds 18 pF on SMT, which puts a doublet near 26 and 53 kHz in the amplifier's gain, and the
   stability and ac benches were not run on it.

**Power-up and the other benches.** In the CI run of 6027279 the receiver settles after the supply
ramp in 19.7 to 30.2 us over the five corners, with at most 0.34 mV of output offset (powerup). Over 20
mismatch samples the offset is at most 5.3 mV at ff_hot and 4.8 mV at ss_cold (powerup_mismatch), where
the first cut reached 30.5 mV. An earlier servo on the first-cut input stage settled in 9.5 to 12.7 us.

Failures met while building it:

- **The amplifier had no gain.** A plain NMOS mirror at 1 uA gives only 1.6 MOhm in this kit (gds
  0.6 uS at L = 4 um), and the loop gain at setting 1 was 0.83 (stability, tt). The mirror's output side
  is now cascoded, with its gate two diode drops up so that both lower drains match.
- **A low-voltage cascode failed on the diode side.** At ff_hot the mirror's Vgs is 0.17 V, and the
  diode-side cascode ran at 9 mV, which unbalanced the mirror by 7% and left 8.9 mV of offset (op,
  ff_hot). Only the output side is cascoded now, and XRSM lifts the other pair device's drain to where
  SG sits.
- **SG followed the transconductor's threshold.** With a single degenerated NMOS as the transconductor,
  SG sat at 0.28 V at ff_hot and put the cascode 106 mV into triode (op, ff_hot). The differential pair
  against VREF fixed SG's level.
- **The pair ran out of headroom in light.** With the fine diode and its 8 kOhm as the pair's load,
  XMTA went 147 mV into triode at ss_hot with 0.25 mA of mean, and the offset reached 200 mV (scratch
  op, ss_hot). Ic is now turned around twice before it reaches the fine diode. A PMOS pair, tried
  first, left its tail in triode at ss_hot (-12 mV).
- **A threshold made from a difference of large currents drifted.** With the sink's threshold taken as
  the 40 uA tail less 35 uA, the sink carried 4.2 uA at ff_hot in the dark. It now compares 4 Ic with
  10 uA.
- **The filter cap's gate leakage set the offset.** XCI leaked 12 nA at tt and 51 nA at ff_hot at
  0.45 to 0.55 V, which the amplifier can only supply with an input offset of I/gm1: 1.9 mV dark and
  5.3 mV with the mean at ff_hot (op), and 11 mV after gain steps up (gain_step, ff_hot). VREF now
  tracks the mirror's Vgs, which keeps SG low, and XCI's channel sits on CW, about 0.3 V below SF. The
  offset with the mean at ff_hot fell to 2.3 mV.
- **The loop crossed too high with the mean present.** The coarse source multiplies the loop gain, and
  the crossing at setting 3 reached 600 kHz with 39 deg of margin at ff_hot (stability). XRZ added a zero
  near 500 kHz. That held the margin but let the lit response peak, and the lit loop gain was later
  cut instead (Loop gain in light).
- **The fine source's own capacitance undid its degeneration.** A 20 um by 1 um output device gave
  48.6 nA of servo noise at tt (noise), because its source capacitance shorts 8 kOhm above about
  100 MHz. A 4 um by 0.5 um device keeps the degeneration to 700 MHz, 31 to 33 nA.
- **The fine gate filter peaked the AC response.** At 400 kHz it added lag to the dark loop at 100 kHz
  to 1 MHz, and peaking at setting 3 rose to 0.51 dB (ac, tt). At 2 MHz it is 0.29 dB, and its
  diode-side noise is still out of band.

The servo was built against the first cut's input stage. With the reworked stage in place it failed
again, and these changes followed:

- **The sense pair's gate capacitance made a pole at 2 MHz.** Behind 200 kOhm, the 8 um by 4 um pair
  devices put a pole near 2 MHz. With the mean present the loop crosses at 1 to 3 MHz on the reworked
  stage, whose transimpedance is twice the first cut's, and the margin fell to 14 to 33 deg at every
  corner (the whole ``signoff run`` of commit 1403774). At 2 um by 4 um the pole is near 8 MHz and the
  margin is 57 to 99 deg.
- **The coarse source turned on in the dark at ss_cold.** Its threshold comes from the bias block and
  falls by about a third at ss_cold, while the dark current the servo must carry rises there, so the
  loop gain in the dark rose 25 times and the AC response peaked by 3.7 dB near 1 MHz at setting 3 (ac,
  ss_cold). The threshold is now 30 uA of Ic at tt, the tail 55 uA so that the mean still fits, and the
  sink turns on below 1 uA of Ic. The input stage's IN sink was sized so that the dark current is 4 to
  17 uA over the corners.

**Low-frequency corner.** The servo returns the mean photocurrent into IN, so the response falls off
below the band. Its loop is ::

  T(s) = gm1 gc K (ro || (RZ + 1/(s C))) Zt(s),   H(s) = Zt(s) / (1 + T(s))

with gm1 the sense pair's transconductance, gc the transconductor's, K the current gain from Ic to IN,
the filter between them and Zt the receiver's transimpedance from IN to OUTP - OUTN. The corner is
where ``|H|`` falls 3 dB below its 100 MHz value. A scratch op at tt in the dark gives gm1 = 8.49 uS
(XMSA at 0.98 uA), gc = 140 uS (XMTA and XMTB at 7.5 and 45 uA), K = 1 (fine source), C = 11.6 pF
(XCI at 0.40 V), RZ = 18 kOhm and ro near 20 MOhm. With Zt flat, the corner lies just above
fs = gm1 gc K Zt(0) / (2 pi C). The table gives the corner expected with Zt flat at Zt(0) and with
the simulated Zt(f), against the ac bench at tt.

=======  ========  =============  ========  ========  ===============  =========
Setting  Zt(0)     Zt at 100 MHz  fs        Flat Zt   Simulated Zt(f)  ac bench
=======  ========  =============  ========  ========  ===============  =========
0        247 Ohm   353 Ohm        4.0 kHz   4.6 kHz   30.6 kHz         28.6 kHz
1        402 Ohm   736 Ohm        6.6 kHz   7.2 kHz   96 kHz           92.3 kHz
2        914 Ohm   1682 Ohm       14.9 kHz  15.9 kHz  115 kHz          105.4 kHz
3        1897 Ohm  3647 Ohm       30.9 kHz  33.0 kHz  162 kHz          137.7 kHz
=======  ========  =============  ========  ========  ===============  =========

The first estimate took Zt as flat and read 4 to 13 times below the ac bench at tt. The receiver's own
transimpedance steps down by 3.1 dB (setting 0) to 5.7 dB (setting 3) below about 100 kHz, as a
scratch copy of the ac deck with SG held by 1 F shows. There MN1B's gate filter (XRGB and XCGB,
200 kOhm and 4.7 pF, 169 kHz) lets GB follow F, so MN1B carries no signal and only MN1A's side reaches
the outputs. In the same run GB's response to F is 3 dB down at 185 kHz (setting 3), and the step
alone gives corners of 14, 83, 85 and 92 kHz at settings 0 to 3. With the simulated Zt(f) of that
run in T, the expression reads within 18% of the ac bench.

The lf_corner rows hold every setting to 285 kHz. A run of seven equal bits at 1.25 Gb/s lasts 5.6 ns
and droops by 1 - exp(-2 pi fL 5.6 ns), which is 1% at 285 kHz. The response below the corner is a
shelf rather than a first-order slope, so this is an estimate. The ac bench gives 11.6 to 172 kHz over
the five corners, the highest at ff_cold and setting 3 (``signoff sim`` at each corner, commit
06719f0). Extending the sweep from 100 kHz down to 100 Hz took the ac bench at tt from 13.9 to 14.5 s
of CPU time.

With 0.25 mA of mean photocurrent the old coarse source raised K about 25 times, and the ac_lit bench
at tt gave corners of 166, 398, 1018 and 1959 kHz and a peak of 5.3 dB at 4.5 MHz at setting 3. With
the coarse gain cut to 6.25 and the zero's resistance to 4.7 kOhm (Loop gain in light), ac_lit at
commit 6027279 gave lit corners up to 377 kHz at tt and 453 kHz at ff_cold. With the filtered coarse
gate and XRZ at 4.5 kOhm (Noise in light), ac_lit and ac give:

=======  ===========  ===============  ============
Corner   Peak         Lit corners      Dark corners
=======  ===========  ===============  ============
tt       0.90 dB      62 to 341 kHz    26 to 134 kHz
ss_cold  0.91 dB      52 to 256 kHz    84 to 185 kHz
ss_hot   0.67 dB      51 to 244 kHz    23 to 116 kHz
ff_cold  1.17 dB      73 to 430 kHz    31 to 174 kHz
ff_hot   1.02 dB      66 to 373 kHz    11 to 113 kHz
=======  ===========  ===============  ============

The peak is the largest over the four settings with the mean, and the corners span settings 0 to 3
(``signoff sim`` of ac_lit and ac at each corner, commit 35bec02). Only setting 3 is above 285 kHz
with the mean, at tt, ff_cold and ff_hot. The dark peaks are 0.90 dB or less (ac, ss_cold, setting 0).

**Noise in light.** With a mean photocurrent the transconductor runs near balance and the coarse
source carries the mean, so whatever moves Ic reaches IN multiplied by the coarse gain. The third
review (G1) found the receiver's own noise at setting 3 rising from 208 nA in the dark to 365 nA with
40 uA at tt, and to 471 nA at ss_hot and 507 nA at ff_hot with 100 uA. A scratch noise run at ss_hot
with 100 uA on the servo of commit 408bbfe put the largest shares on the tail's bias XMPN and XMNB
(184 and 158 nA), the bias block's reference (130 and 121 nA from its XMP3 and XMB0, through XMLD),
the coarse device XMPC (128 nA), the coarse threshold XMPL (106 nA) and VREF's source XMPR (100 nA).

Each source k adds to the input-referred power over the band B (1 to 700 MHz) ::

  i_in^2 = sum_k  w_k^2  integral_B  S_k |H_k(f)|^2 df

with these weights and filters:

- XMPC's channel noise, S = 4kT gamma gm_C, w = 1, no filter,
- the fine source, S = 4kT / 8 kOhm (degenerated, and saturated in light), w = 1,
- a noise current at YC (XMPL, XMNC, XMPCD), w = 25, H the coarse gate's low-pass at
  fY = 1 / (2 pi (R_YG + 1/gm_PCD) C_YG),
- a noise current in the Ic mirrors (XMPA, XMPQ, XMNQ), w = 6.25 to 12.5 by the mirror ratio, H = H_Y,
- the tail's current, w = 6.25 gmA / (gmA + gmB), H = H_Y H_NB,
- VREF's voltage, w = 6.25 gc, H = H_Y H_VREF; the bias gate IBF's voltage through XMPL, w = 25 gm_PL,
  H = H_Y H_IBF,
- a filter resistor R on a gate, S = 4kTR, w = gm of the device on that gate, H the filter's own.

A white source behind a first-order low-pass at fp integrates to fp (atan(700 MHz/fp) - atan(1 MHz/fp))
in place of 699 MHz. The reference filters sit at 30 to 80 kHz (tt), so their sources drop out. At 100 uA
the coarse gate's pole is at 0.67 MHz (20 kOhm plus the diode's 54 kOhm against 3.2 pF), which leaves
0.40 MHz of effective band.

The budget at ss_hot with 100 uA: the receiver without the servo gives 217 nA, so the servo may add
123 nA. XMPC takes most of it, and its gm is as low as YC's floor allows at 0.25 mA and ss_hot. The
table compares the expression (gamma = 1) with the shares of a scratch noise run at ss_hot with
100 uA on the cell of commit 35bec02, with gm from the same operating point.

============================  =========================  ===========  ===========
Source                        gm at the operating point  Expression   Simulated
============================  =========================  ===========  ===========
XMPC, coarse device           434 uS at 77 uA            78 nA        100 nA
Fine source (XRFO and XMPF)   8 kOhm                     42 nA        34 nA
XMPL, threshold, at YC        111 uS                     23 nA        22 nA
XMNC, Ic/4, at YC             181 uS                     30 nA        21 nA
XMPQ, Ic/2, through NQ        244 uS                     17 nA        16 nA
XMTT, tail                    1.72 mS                    11 nA        6 nA
Servo, all devices                                       98 nA        115 nA
============================  =========================  ===========  ===========

The expression reads XMPC 1.3 times low, which a gamma of 1.7 would close (PSP at 0.7 V of
drain-source voltage), and the tail 1.7 times high. The sum is within 1.2 times.

The changes, in the order tried (scratch noise runs at ss_hot with 100 uA, not committed except the
last):

1. IBF, NBF and VREF filtered with 200 kOhm and 20 um long MOS capacitors: 361 nA. The long
   capacitors made their own noise (42 nA from XCBF, PSP's induced gate noise, which grows with the
   channel's length), and NBF's pole, about 260 kHz by estimate, left XRNB's noise at 105 nA, since
   the tail's gate reaches IN with about 6 mS.
2. The coarse gate low-passed as well: 292 nA, now led by XMPC (145 nA), the capacitors' own noise
   and XRNB.
3. 1 MOhm filters with 4 um fingers and a 40 um by 2 um coarse device at a 25-fold ratio: 245 nA, but
   YC reached its floor at 0.25 mA and ss_hot (SG at 0.72 V, 1 mV of sense-pair margin), and the
   servo could no longer carry 0.5 mA at tt (153 mV of offset).
4. A 20 or 30 um coarse device with an unfiltered overflow source for the rest: 237 nA with 20 um.
   Where the overflow source carried part of 0.25 mA (tt) the lit corners at setting 3 doubled, to
   640 kHz at tt and 818 kHz at ff_cold (ac_lit, 30 um), because both gains then add.
5. The committed cell: the 40 um coarse device again, the NMOS mirrors from NQ four times wider so
   that YC can fall to about 0.2 V, the overflow source at a higher threshold and with a 60 kHz gate
   filter, and the coarse threshold at 11 uA, because at 9 uA the filtered coarse source sat at its
   threshold in the dark at ss_cold and the dark response there peaked by 1.19 dB near 530 kHz at
   setting 2 (ac).

The noise_lit bench gives (``signoff sim`` at each corner, commit 35bec02, the 0 uA line being the dark
noise row):

==========  ===========  ===========  ===========  ===========  ===========
Mean        tt           ss_cold      ss_hot       ff_cold      ff_hot
==========  ===========  ===========  ===========  ===========  ===========
0 uA        201.1 nA     182.2 nA     218.9 nA     182.3 nA     218.2 nA
25 uA       211.3 nA     196.5 nA     230.7 nA     193.1 nA     220.1 nA
50 uA       218.8 nA     201.7 nA     237.2 nA     200.8 nA     232.7 nA
100 uA      227.7 nA     208.9 nA     245.9 nA     210.1 nA     244.4 nA
150 uA      234.2 nA     214.5 nA     252.1 nA     216.6 nA     252.1 nA
200 uA      239.5 nA     229.4 nA     257.1 nA     221.4 nA     258.1 nA
250 uA      245.1 nA     240.1 nA     264.0 nA     226.4 nA     263.1 nA
==========  ===========  ===========  ===========  ===========  ===========

The photocurrent's own shot noise over the same band is 150 nA at 100 uA and is not counted. The
dark row fell by 6 to 9 nA at every corner, since the bias block's reference no longer reaches IN.
Above about 150 uA the hot corners pass 250 nA again, as XMPC's gm grows with its current.

**The lit loop after the noise rework.** The coarse gate's pole, about 1.3 MHz at 0.25 mA by estimate,
lies three to six times above the lit crossing at setting 3 (220 to 460 kHz, stability, commit 35bec02). XRZ was
raised from 3 to 4.5 kOhm, which puts the loop's zero near 1.6 MHz, close to that pole. The overflow
source carries 1.3 uA or less at 0.25 mA at tt, ff_cold and ff_hot, and where it is on (53 uA at
ss_cold) its 60 kHz gate filter keeps it out of the crossing (scratch op). Against the
CI run of 6027279 the lit peak at setting 3 rose from 0.73 to 1.17 dB at ff_cold, and the lit low
corner at setting 3 fell from 453 to 430 kHz there and from 377 to 341 kHz at tt. At ss_cold and
ss_hot it is now below 285 kHz (256 and 244 kHz).

The lit output offset rose at ss_hot (scratch op with 0.25 mA at setting 3 on this branch's extracted
stage, the servo of 35bec02 against that of 408bbfe): 2.8 to 4.4 mV, with SG at 0.71 V and the sense
pair 11 mV from triode, since Ic is higher by the raised threshold. The other corners moved by 0.6 mV
or less, ff_hot from 6.8 to 7.4 mV. With 0.5 mA at tt the servo still regulates (3.0 mV, the overflow
source carrying 152 uA). In two of 20 mismatch samples at ss_cold the coarse source carries 2.2 and
6.1 uA in the dark (servo_op), which puts its filtered gate into the dark loop of those samples. The
ac bench runs no mismatch, so the dark peaking of such a sample has not been simulated.

**Attempts on the lit low corner at setting 3, on this cell.** Attempts 1 to 6 are above.

7. The overflow source without a gate filter (step 4 of the noise changes): 640 kHz at tt and
   818 kHz at ff_cold, since its gain adds to the coarse one wherever it is on.
8. XRZ at 6 kOhm, to place the zero exactly on the coarse gate's pole at 0.25 mA: the peak at
   setting 3 fell from 1.37 to 1.14 dB at ff_cold, but the lit corner rose from 435 to 483 kHz there
   and setting 2 reached 275 kHz (ac_lit, with the coarse threshold at 9 uA). 4.5 kOhm gives
   1.18 dB and 457 kHz at that threshold, and 430 kHz at 11 uA.
9. XCI at 27 pF (90 um by 28 um). The lit corner at setting 3 fell to 290 kHz at tt and 368 kHz at
   ff_cold (ac_lit), 1.17 times, not 1.5, because XCI is only partly inverted and the receiver's own
   response already steps down near 100 kHz. The lit offset at ff_hot rose from 7.4 to 9.8 mV
   (scratch op), since the leakage scales with XCI. Not committed.

All three miss for the cause of attempts 1 to 6: the mean must fit into about 0.2 V of SG, which sets
the lit slope, and at ss_cold, where the bias block gives 0.64 of its typical current, the coarse gain
cannot fall below about 6 and still carry 0.25 mA within the tail. Only a larger XCI or a smaller
sense-pair transconductance lowers the crossing further, and both raise the offset from XCI's
leakage, which the gain-step offset row already misses. lf_lit_g3 stays on the pending list.

Gain stage and output buffer
----------------------------

**Input capacitance and noise could not both be met.** An 80 um pair gave 2.35 nV/rtHz but 158 fF a side,
mostly Miller capacitance at a gain of 2. We kept the 40 fF input budget with a 16 um pair, which gives
3.2 to 4.4 nV/rtHz over corners. A scratch deck with 500 Ohm and 110 fF on each S2D node gave 1.60 GHz
from S2D to the buffer outputs with 16 um against 1.01 GHz with 80 um at tt.

**The PMOS sources ran in triode.** 12 um sources had a 0.29 V saturation voltage across a 0.28 V drop.
The drop cannot grow without pushing the follower's output below 0.25 V at ss_cold, so the sources are
100 um wide, with 40 to 60 mV of margin.

**The buffers' sink mirror multiplied its reference noise.** A 25x mirror made the buffers noisier than
the gain stage. The sink gate is now fed through 20 kOhm and a 1.6 pF MOS capacitor at L = 3 um, which
makes little channel noise of its own.

**The VCMREF replica current was off by 18%.** Channel-length modulation at L = 0.5 um, with the replica
drain at 0.95 V against 0.46 V on the diode. The diode and its copies moved to L = 1 um.

**The follower loses gain to body effect.** The follower's gain at 100 MHz is -1.4 to -1.6 dB, 0.9 dB
of it from body effect with the bulk on VSS. An isolated well would remove it, but it is not among the
specification's devices.

**The PMOS sources kept too little margin at the cold corners.** Once the op_settings bench started an
operating point at every setting, dark and with 0.25 mA of mean, the sources read 29.3 mV of margin at
ss_cold, 36.7 mV at ff_cold and 40.4 mV at tt (``signoff sim`` of op_settings, commit bd8832f). Their
drop is the replica's I R, which the constant-gm bias holds near 0.15 V at ss_cold, where the
sources sit in moderate inversion with a saturation voltage of 0.12 V (op at ss_cold, setting 2). The
replica XRR went from 74 to 84 um, a drop 13.5% larger, which also moves the load's share of the current
up and the sources' current down. The sources now keep 55.4 mV at ss_cold and 67 to 103 mV elsewhere,
and the follower's output common mode in the gain_block bench falls from 0.30 to 0.278 V at ss_cold, with
the buffer sink's margin at ss_hot falling from 91 to 68 mV (``signoff sim`` of op_settings and
gain_block at the five corners). An 87.5 um replica gave 65 mV at ss_cold but left the sink 60 mV.

The gain stage's tail has 96 to 208 mV of margin at settings 1 to 3, and falls to -10.6 mV at ss_hot
and 40 mV at ff_hot at setting 0, because the three setting-0 copies of each input device pull their
current through the 1 kOhm loads and lower the S2D common mode, which is the stage's input common
mode, from 1.037 to 0.883 V at ss_hot (op_settings at ss_hot and ff_hot, scratch op). The row stays on
the pending list. The drop is the copies' current times RL, so a second load R0 switched in at
setting 0 scales it by R0 / (R0 + RL). One attempt was built and then taken out again:

- A PMOS switch from VDD on SW3B and 0.9 kOhm to each S2D node, with segment 3 lengthened from 1.3 to
  2.8 um a side to give back the 0.7 dB that R0 took from setting 0's transimpedance. S2D rose to
  0.985 V at ss_hot and the tail kept 66 mV or more at every corner and setting (op_settings at the five
  corners). With the setting-0 sink of the next section in place, the higher S2D raised the copies'
  current by their drain conductance, and the servo's current at setting 0 moved by -28.5 uA dark and
  -60 uA with 0.25 mA of mean at ff_hot against setting 1 (servo_step at ff_hot, confirmed by scratch
  op with and without R0: 0.95 and 5.2 uA without it). A larger sink ratio closes the dark gap at a
  different ratio from the lit one, so the two fixes need a common design: the sink has to follow the
  copies' drain voltage as well as their density.

Gain steps and input range
--------------------------

At setting 0 three copies of MN1A (XMN1A0, their source switched onto IN by XSA0S), three copies of
MN1B (XMN1B0, with a gate filter of their own) and a sink for the copies' current are switched in. The
servo nulls the outputs, so the CG side carries what the antiphase side carries, and its current into
IN at setting g is ::

  I_servo(g) = V(IN)/R_IN + I_S0(g) + I_pd - I_B(g) - I_B0(g) - V_os / Zt(g)

with R_IN the IN sink XRIN, I_S0 the setting-0 sink (zero at settings 1 to 3), I_B and I_B0 the
currents of MN1B and of its copies, V_os the servo's output offset and Zt(g) the DC transimpedance from
IN to OUTP - OUTN. A step from 1 to 0 therefore moves the servo by ::

  dI = I_S0 - I_B0 - (I_B(0) - I_B(1)) + dV(IN)/R_IN - V_os (1/Zt(0) - 1/Zt(1))

The sink must follow the copies' current and MN1B's own change. S2DN falls by 0.13 to 0.21 V at
setting 0, because the copies draw their current through the 1 kOhm loads, and the short input
devices lose about 10% of their current per 0.1 V of drain voltage. The last term is the servo's own
offset in light. It is 2.7 uA at tt (V_os = 1.7 mV, Zt = 247 and 402 Ohm) and about 8 uA at ff_hot
(6.5 mV), and only a smaller lit offset of the servo removes it.

A scratch op of the receiver at settings 0 and 1 in the dark (schematic stage, commit 408bbfe) gives
each branch's current into IN:

=========  =====  ===============  ===============  =============  ==============  ==========
Corner     V(IN)  Copies I_B0      I_B(0) - I_B(1)  Sink needed    XRIN0, V(IN)/R  Gap
=========  =====  ===============  ===============  =============  ==============  ==========
tt         0.312  189.6 uA         -13.5 uA         176.4 uA       184.9 uA        +8.5 uA
ss_cold    0.274  132.3 uA         -7.1 uA          124.0 uA       149.5 uA        +25.4 uA
ss_hot     0.297  151.1 uA         -9.9 uA          142.4 uA       157.8 uA        +15.4 uA
ff_cold    0.327  231.8 uA         -16.5 uA         216.4 uA       216.9 uA        +0.5 uA
ff_hot     0.356  251.1 uA         -20.7 uA         230.3 uA       230.2 uA        -0.1 uA
=========  =====  ===============  ===============  =============  ==============  ==========

The needed sink runs from 14.7 (ss_cold) to 16.5 (ff_hot) times the pair reference's current I_X, and
from 2.13 to 2.38 times MN1B's own current, and no mix of a bias current and a resistor current
followed it within 3 uA (least-squares fits over the five corners left 3.8 to 10.5 uA at the worst
corner). A mirror of the pair reference came closest once its own drain-voltage error was put to use.
With the reference at 2 I_X (XMPS0, a copy of XMPRB) and the sink's length swept, the spread of the
needed ratio over the five corners was (scratch op, dark, the sink on A0S):

======  ==========================  ==================================
L       Spread of the needed ratio  Gap at the best ratio, five corners
======  ==========================  ==================================
0.13    +-2.6%                      -4.4 to +7.7 uA
0.25    +-2.0%                      -3.7 to +6.1 uA
0.5     +-1.7%                      -2.5 to +4.1 uA
1       +-1.6%                      -2.5 to +2.5 uA
2       +-2.3%                      -5.0 to +2.8 uA
======  ==========================  ==================================

The sink is XMS0 at L = 1 um, 8.1 times XMNS0. We recorded these attempts:

1. The sink on A0S, so that XSA0S carries no DC current (commit ad47074). servo_step gave -2.5 uA
   dark and -5.0 uA lit at tt and +2.2 and +1.0 uA at ss_cold (``signoff sim``, extracted), and the
   step from 0 to 1 at ss_cold fell from -19.6 to +1.1 mV in gain_step. The step from 1 to 0 at tt
   read -9.1 mV, though. With no drop across XSA0S the copies ran at MN1A's density, MN1A fell from
   83.4 to 66.7 uA, and F moved by -5.6 mV (scratch op, tt, lit). MN1B's gate filter holds GB, so a
   step of F turns into a current step that decays with the filter's 1 us.
2. A second output of the same mirror on F, in place of XRF0. F still moved by -6.9 to +1.9 mV, and the
   F sink kept only 9 mV of margin at ss_hot (scratch op). Not kept.
3. The sink returned to IN through a narrow switch (commit f2c55a7), so that XSA0S carries the
   copies' current again and its drop keeps them a little under MN1A's density. F moves by -5.6 to
   +1.8 mV dark and -7.5 to +0.3 mV lit (scratch op), and the gaps are in the table below.

What still moves F is IN's own step together with MN1A's lower density. IN steps by about +4.7 mV at
tt, +7.1 at ss_cold, +7.8 at ss_hot, -1.7 at ff_cold and +2.1 mV at ff_hot from setting 1 to 0 (scratch
op, dark). The booster's gain-cut resistor XRA0 carries a DC current between D2A and D2B, which the
pair must supply, and that shifts the point at which the booster holds IN. A scratch op at tt with XRA0
held off leaves IN within 0.03 mV across the step, against 4.65 mV with it, but F then moves by -3.7 mV
instead of -0.9 mV, since IN's rise had made up part of GA's fall. Both must therefore be cured
together: a gain-cut resistor returned to a low-passed copy of D2A, which carries no DC current, and
copies held at MN1A's density. XRA1 may act alike on the step from 2 to 3, whose kick is unchanged, and
we have not traced it.

The servo_step bench steps the pins through settings 3, 2, 1, 0, 1, 2 and 3 with no tone, dwells
250 us at each, and reads the servo's current over the last 20 us of each dwell, once dark and once
with 0.25 mA of mean. A dwell whose last two 20 us windows differ by more than 0.2 uA fails the
bench. On the extracted stage of commit f2c55a7 (``signoff sim`` at each corner) it gives, in uA:

=========  ==========  ===========  ==========  ===============================  ==========
Corner     Dark, 1-0   Dark, worst  Lit, 1-0    Lit, 2-1 (servo's offset only)   Row figure
=========  ==========  ===========  ==========  ===============================  ==========
tt         -2.71       2.71         -5.22       -2.24                            5.22
ss_cold    +1.82       1.82         +0.61       -1.32                            1.82
ss_hot     -2.53       2.53         -5.99       -3.46                            5.99
ff_cold    +2.29       2.29         +0.83       -1.90                            2.29
ff_hot     -1.14       1.14         -9.35       -9.04                            9.35
=========  ==========  ===========  ==========  ===============================  ==========

No branch on IN switches between settings 1 and 2, so the lit gap there is the servo's
offset term alone. At ff_hot it reads -9.0 uA, which with 1/Zt(1) - 1/Zt(2) near 1.4 mS gives the
6.3 mV of lit offset that the op bench shows. The same term makes up -8.2 of the -9.35 uA on the step
from 1 to 0, so the setting-0 branch itself is within 3 uA at every corner, dark and lit, and the row
misses in light at tt, ss_hot and ff_hot by the servo's offset.

The same runs give the output offset after each step, OUTP - OUTN with no tone. The table gives the
largest over the five corners at each time after the step, in mV, with its corner:

========  =============  =============  =============  =============  =============  =============  =============  =============
Step      Dark, 0.2 us   Dark, 1 us     Dark, 5 us     Dark, 20 us    Lit, 0.2 us    Lit, 1 us      Lit, 5 us      Lit, 20 us
========  =============  =============  =============  =============  =============  =============  =============  =============
3 to 2    +3.4 ff_hot    +5.2 ss_hot    +0.9 ss_hot    +0.3 ss_hot    +6.7 ff_hot    +5.1 ff_hot    +6.6 ff_hot    +6.7 ff_hot
2 to 1    +0.1 ff_hot    +0.1 ff_cold   +0.1 ff_cold   +0.2 ff_cold   +3.2 ff_hot    +4.5 ff_hot    +6.1 ff_hot    +6.5 ff_hot
1 to 0    -8.4 ff_cold   -4.0 ff_hot    -1.6 ss_hot    -1.8 tt        -9.0 ff_cold   -2.1 ff_cold   +7.1 ff_hot    +6.3 ff_hot
0 to 1    -2.0 ss_cold   +1.4 ff_hot    +1.2 ss_hot    +0.8 tt        +14.9 ff_hot   +10.1 ff_hot   +7.2 ff_hot    +6.0 ff_hot
1 to 2    +0.5 ff_cold   +0.5 ff_hot    +0.4 ff_hot    +0.2 ff_hot    +13.3 ff_hot   +8.8 ff_hot    +6.9 ff_hot    +6.6 ff_hot
2 to 3    -19.5 ss_hot   -6.7 ss_hot    +0.7 ss_cold   -0.3 ss_cold   -12.4 ss_cold  +9.7 ff_hot    +6.7 ff_hot    +6.8 ff_hot
========  =============  =============  =============  =============  =============  =============  =============  =============

The lit offset at 20 us is the servo's own, 6 to 7 mV at ff_hot. The largest early figures are the
step from 2 to 3 (the booster's gain switch XRA1) and the steps to and from setting 0 (IN's step,
below), both of which decay within about 2 us.

The gain_step bench on the same stage (``signoff sim`` at each corner, commit f2c55a7) gives, against
the CI run of 6027279:

=========  ======================  ======================  ===========  ===========
Corner     Largest offset          Before (6027279)        Settling     Before
=========  ======================  ======================  ===========  ===========
tt         9.19 mV, 2 to 3         8.13 mV                 0.1 us       0.1 us
ss_cold    14.28 mV, 2 to 3        19.56 mV, 0 to 1        0.1 us       2.3 us
ss_hot     11.39 mV, 2 to 3        10.79 mV                0.1 us       0.8 us
ff_cold    8.62 mV, 1 to 0         8.98 mV                 0.1 us       0 us
ff_hot     15.82 mV, 0 to 1        15.37 mV                0.1 us       0 us
=========  ======================  ======================  ===========  ===========

The steps to and from setting 0 now read at most 6.8 mV at tt and 3.9 mV at ss_cold, where the step
from 0 to 1 read 19.6 mV. The settling row is met at every corner. The offset row is not: the step
from 2 to 3 reads 9 to 14 mV at tt, ss_cold and ss_hot, and at ff_hot the servo's lit offset of
6.3 mV, twice that after a step up, is most of the figure.

With the rework, other figures moved against the CI run of 6027279 (``signoff sim`` of each bench
at each corner, commit f2c55a7, which also holds main's larger gain-stage replica):

- peaking rose at every setting and corner, by 0.1 to 0.3 dB (setting 0 at ss_cold 0.94 to 1.22 dB,
  setting 3 at ss_cold 0.91 to 1.09 dB). On the schematic stage the rework moves peaking by -0.08
  to +0.04 dB (scratch ac at tt, with and without the holds), so the rise comes from the drawn
  changes, perhaps the holds' tracks on XP and XN at the ends of the peaking row. We have not traced
  it,
- compression at setting 0 rose from 0.59 to 0.84 dB at ss_cold and from 0.14 to 0.25 dB at tt. A
  scratch copy with the gain stage's old replica reads 0.78 dB at ss_cold, so the rest comes from this
  change, and we have not traced it,
- the bandwidth of setting 0 fell by about 2% (1714 to 1686 MHz at tt), that of setting 3 rose by
  0.3%, and the gain range fell by about 0.25 dB (19.39 dB at ss_hot). Zt at setting 3 rose by
  0.14 to 0.25 dB, which a scratch copy places in the gain stage's replica,
- the receive bench's smallest step fell from 6.40 to 6.11 dB at tt and from 6.40 to 6.23 dB at
  ss_cold, and its largest rose by 0.06 to 0.07 dB (7.25 dB at tt),
- noise at setting 3 fell by 1.6 to 2.3 nA (225.6 nA at ss_hot), balance moved by 0.01 dB and
  0.1 deg at most, and the op bench's booster gain fell by 0.04 to 0.06.

**Held plates.** The peaking control's capacitor plates CP1, CP2, CN1 and CN2 were held only by an
off switch and gate leakage at settings 0 to 2. Each is now tied to its source node XP or XN through
a 0.5 um by 4 um NMOS gated by SW1, so it sits at XP's level when its switch closes at the step into
setting 3. At settings 0 to 2 the 25 fF plates then reach XP through the hold's on-resistance, of the
order of 0.1 MOhm from its size, so they act only below some tens of MHz.

**Operating point at ss_cold.** A deck whose operating point starts at setting 1 or 2 at ss_cold also
fails on the schematic stage (scratch deck with the corner's header): ngspice's direct Newton solve
stops after its default 100 iterations, and the gmin stepping that follows ends with NaN at the bias
block's vbn and vbp. With ``option itl1=500`` or ``rshunt=1e12`` the same deck converges. The extracted stage of
commit f2c55a7 converges at all four settings, dark and with 0.25 mA, at all five corners (40 scratch
op decks with the benches' gear and reltol=1e-4), where the stage of commit 408bbfe failed at settings
0 to 2 at ss_cold in the same deck. Since the failure comes and goes with incidental changes to a deck,
its cause is the bias block's convergence, and the bias block is not changed here. Decks with
ngspice's default options were not run.

**Input range.** The change for G3, more input-device current at settings 0 to 2, was not made. The
in_1db and eye_g0_full benches came with the merge of main and were run on this stage at ss_cold only
(``signoff sim``, commit f2c55a7). Setting 0 stays within 1 dB up to the sweep's 1000 uA pp, setting 1
reads 111.5 uA pp (112.7 on main, against 250), setting 2 122.4 uA pp (129.5 on main, against 120)
and setting 3 the sweep's 120 uA pp. The eye at setting 0 with 0.5 mA pp of PRBS7 is 83.3%. The
in_1db_g1 row stays on the pending list with main's reason, and setting 2 now has 2% of margin at
ss_cold.

Bias
----

**Plain NMOS sinks moved 8 to 10% over the pin window.** The sunk outputs are now low-voltage cascodes
whose bottom drain follows I R of the core, and move 1.2 to 1.7%.

**PMOS outputs left saturation at ff_hot.** 20 um outputs ran at 1.45 uA/um and lost saturation at
0.35 V. They are 30 um wide now, and move 1.9% or less.

**The reference cascode ran in triode and skewed the sunk outputs by 3%.** A narrower bottom reference
device raised the cascode gate, and the skew is 1.0% at tt and 1.5% at ff_hot.

**The start-up branch is needed.** A copy with the injector removed stayed off after the 10 ns ramp at
tt, ss_cold, ss_hot and ff_cold. With the injector the currents settle within 1.6 to 2.6 us.

Input range
-----------

Setting 1 must pass 250 uA pp, twice setting 2's range, with the same input devices. On the extracted
stage it read 106.1 uA pp at ss_cold (``signoff sim`` of in_1db, commit d5b4f31) and 171.3 at tt
(commit bd8832f), because its fundamental grows with the tone instead of falling.

**Mechanism.** MN1A's current is held by IN's node equation, so it carries the photocurrent exactly,
I0 (1 + x) with x = i / I0. Its gate then moves by Vov (sqrt(1 + x) - 1), and MF hands that to F,
where MN1B turns it back into current through its own square law. With MN1B's overdrive set for
balance, its current is::

    IB = I0 (2 - sqrt(1 + x))^2 = I0 (1 - x + x^2/2 - x^3/4 + ...)

The cubic term adds to the fundamental in phase, so the differential gain grows as 1 + 3 X^2 / 32 for
a tone of peak X I0. Summed in full, the growth reaches 0.22 dB at X = 0.5, 0.58 dB at 0.75 and 1 dB at
X = 0.9. Past X = 1 MN1A is cut off on one half-cycle, IN leaves regulation, and the booster drives GA
down further, so MN1B's current runs away until D2A reaches its floor and the output compresses.

A scratch copy of the in_1db deck at ss_cold (schematic stage with current probes, setting 1 only)
agrees. MN1A carries 55 uA, and a tone of 62.5 uA pp (X = 0.57) grows by 0.28 dB against 0.29 from the
expression, 99 uA pp (X = 0.90) by 0.79 dB against 0.98. At 125 uA pp MN1A swings from 2 to 116 uA and
MN1B from 17 to 205 uA, GA from 777 to 972 mV, and IN leaves 268 mV by up to 17 mV. T and D2B move by
3 mV or less, so the booster's tail and mirror do not set the point. Setting 2 has the same mechanism
at half the tone, X = 1.1 at its 120 uA pp limit at ss_cold, and reads 113.5 uA pp there (115.0 on the
scratch schematic). Setting 1 at 250 uA pp needs X = 2.3, so its input devices need about three times
their current, which gives X = 0.76 at ss_cold.

**Copies at setting 1.** We switched in two more copies of MN1A (source switch, as at setting 0) and
of MN1B (drain switch, own gate filter) at setting 1 only, with an IN sink for MN1B's copies and an F
sink. A NOR of SW2B and SW3 and an inverter in the cell gave the select, because the cell has no SW2
port. Three side effects needed devices of their own:

- MN1B's copies load F, which lowered the gain from GA to F from 0.48 to 0.38 and took setting 1's
  transimpedance 0.51 dB down. A copy of MF with its own F sink restored it.
- The copies' current lowered the S2D common mode by 93 mV at ss_cold, enough to take the gain stage's
  tail into triode at ss_hot. A 1.1 kOhm feed from VDD into each side of segment 2, beside its switch,
  carried part of it. A feed straight onto S2D would shunt the signal as the setting-0 loads do.
- Three times gm1 raised the regulation loop's crossing at setting 1 to 1.06 GHz with 41.8 degrees
  (stability at ss_cold, schematic). A second 4 kOhm booster cut at setting 1, slowed like XSA1,
  gave 54.5 degrees at 980 MHz.

The attempts below are from the scratch in_1db deck at setting 1 on the schematic stage, ss_cold
unless noted. The gain is the small-signal transimpedance at 100 MHz against 57.43 dBOhm before.

=====================================================  ============  ==========  ===============
Attempt                                                1 dB point    Gain        S2D common mode
=====================================================  ============  ==========  ===============
None (commit d5b4f31)                                  106.9 uA pp   0           1.048 V
One more copy of MN1A and MN1B                         234.7 uA pp   -0.29 dB    not probed
Two more copies of each                                above 500     -0.51 dB    0.957 V
Two copies, feed into segment 2                        above 500     -0.90 dB    1.011 V
Two copies of MN1A, 2.5 of MN1B, feed                  above 500     -0.86 dB    0.997 V
Two copies of each, one of MF, feed                    above 500     -0.05 dB    1.011 V
The same at tt                                         above 500     -0.02 dB
=====================================================  ============  ==========  ===============

"Above 500" means that no window of the bench, which goes up to 500 uA pp, was 1 dB off. The last
attempt grew by 0.34 dB at 250 uA pp and by at most 0.94 dB (at 397 uA pp). With the IN sink at
2.5 kOhm the servo's current at settings 1 and 2 differed by 0.4 uA dark and 0.8 uA with 250 uA of
mean (scratch op at ss_cold, schematic).

On the extracted stage (commit 456f92a) setting 1 then held within 1 dB up to 500 uA pp at all five
corners, but setting 3 lost bandwidth to the switched-off copies, and the change was withdrawn.

==========================================  ========  =====================  =====================
Figure (extracted stage)                    Corner    Commit d5b4f31         Commit 456f92a
==========================================  ========  =====================  =====================
in_1db, setting 1                           all five  106.1 at ss_cold       above 500
in_1db, setting 2                           ss_cold   113.5 uA pp            114.3 uA pp
receive, steps                              ff_cold   6.19 to 7.31 dB        6.56 to 6.79 dB
op_settings, tail margin at setting 1       ss_hot    110.4 mV               72.6 mV
stability, regulation at setting 1          ss_cold   62.6 deg, 556 MHz      50.6 deg, 872 MHz
stability, regulation at setting 3          ss_cold   49.6 deg, 599 MHz      48.1 deg, 555 MHz
ac, setting 1                               ss_cold   920 MHz, 0.40 dB       1291 MHz, 1.14 dB
ac, setting 3                               ss_cold   797.5 MHz, 0.61 dB     711 MHz, 0.63 dB
ac, setting 3                               ss_hot    735.6 MHz, 0.17 dB     651 MHz, 0.19 dB
ac, setting 3                               tt        not run                784 MHz, 0.26 dB
==========================================  ========  =====================  =====================

A second placement, with the copies inside the rows of MN1A and MN1B and the select gate at the top
of the cell, gave 695 MHz at ss_cold and 633 MHz at ss_hot, so the loss is not the trunks' length
between the rows. The switched-off copies still hang junction and gate capacitance on IN, GA, F,
S2DP and S2DN. On the schematic stage at ss_hot the copies cost setting 3 only 906 to 873 MHz (ac,
cell file of commit 456f92a against d5b4f31), so about two thirds of the extracted loss come from the
drawn devices and their wiring. Which net costs most was not measured. The row stays pending.

Decoder
-------

**Slow output edges.** An inv_2 on each pin, loaded by a NAND, an inv_2 and an inv_8, gave 124 ps edges at
tt, because the 1 ns pin ramp crossed the heavily loaded first stage slowly. Each pin now sees a lightly
loaded inv_1, and buf_8 cells drive the switch gates (45 to 83 ps over corners).

**Pull-down length.** At L = 5 um the pull-down drew 7.4 uA at ff_cold, at L = 20 um only 0.74 uA at
ss_hot. L = 10 um gives 1.45 to 3.75 uA.

Logic
-----

The decoder is written as RTL and goes through the kit's stock OpenROAD flow (``make flow``, which runs
``flow/gain_decoder.sh``). Its routed netlist is written back as the decoder's SPICE by
``pontia.decoder_netlist``, with the two pin pull-downs kept as devices and each routed net's extracted
capacitance as a wire load. Every receiver bench therefore simulates the cells that the flow timed. The
flow bench fails when the committed netlist differs from the one that its own run writes.

=======  ====  ==========================
Setting  Code  Outputs high
=======  ====  ==========================
0        00    SW1, SW2, SW3
1        01    SW1, SW2, SW3B
2        11    SW1, SW2B, SW3B
3        10    SW1B, SW2B, SW3B
=======  ====  ==========================

SW1B is GAIN1 and not GAIN0, SW2B is GAIN1, and SW3B is GAIN1 or GAIN0. The other three are their
complements. In the routed netlist each pin reaches each output by one path, so a one-pin step cannot
glitch an output.

The Icarus bench (``logic``) checks the outputs against a reference model of the table after both codes
of every ordered pair, 32 checks in all. It also starts the pins at x four times, drives one code each
time, and counts the outputs still unknown 1 ns later. Both counts are 0. A scratch copy whose SW2 came
from a register loaded on GAIN0's rising edge gave one unknown output and 15 failures, and the planted
fault (setting 3 decoded as the binary code 11) gives 16 failures.

**Constraints.** The decoder has no clock, so the SDC times it against a virtual clock of 8 ns. That is
the 125 MHz word clock of a 1.25 Gb/s 8b/10b link, from which the gain loop of later work will drive the
pins. Input and output delays take 3 ns each, which leaves the decoder the 2 ns of the delay row. The pins
are driven by a buf_4 and each output carries the 60 fF of a switch gate. A 100 ps limit on every
transition from 20 to 80% (about 133 ps from 10 to 90%) at the slow library keeps the switch gates under
the 150 ps of the edge row. Cells and nets are derated by 5% early and late. The flow repairs and reports
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries together, with a hold margin of 50 ps. The
die is 140 um square, so that the stock power ring gets a 100 um core.

The flow bench runs the whole flow afresh each time, so its figures always belong to the committed RTL
and SDC. A run took 46 to 57 s of wall time and 36 to 41 s of user CPU time with NUM_CORES at 8, short beside
the analog benches.

=========================================  ===============
Figure (flow bench)                        Value
=========================================  ===============
Setup slack, slow and fast libraries       1.36, 1.73 ns
Hold slack, slow and fast libraries        0.40, 0.17 ns
Router violations                          0
Slew and load violations                   0
Cells                                      20 (six buf_8)
=========================================  ===============

The slacks per library are from an OpenSTA session on the routed database with the flow's extraction,
and the worst of each matches the flow's own figures. On the routed netlist the ``decoder`` bench gives
524 ps of delay and 63 ps edges at tt, and 717 ps and 77 ps at ss_cold, against 2000 ps and 150 ps. The
hand-placed netlist gave 76 ps edges at ss_cold. ``receive`` at tt gives steps of 6.40 to 7.19 dB on the
routed netlist.

**A slew limit on the outputs alone was not repaired.** With ``set_max_transition`` on the output ports,
the flow's repair found six slew violations and resized nothing, and the outputs stayed buf_1 with 0.40 to
0.45 ns transitions into 60 fF at the slow library (flow bench, finish report). The limit now covers
every net, and the output stages became buf_8.

**The pins' own transition broke that limit.** The SDC first gave the pins the 0.6 ns transition of the
analog bench's 1 ns ramp, which no repair inside the decoder can shorten, so both pins stayed in
violation. The pins are now driven by a buf_4 in the SDC. The 1 ns ramp stays in the ``decoder`` bench,
which checks the edges and glitches that follow it on transistors.

Supply rejection
----------------

The ``psrr`` bench runs the receiver's fixture with a 1 V small-signal amplitude on its Vdd source,
holds setting 3 in the dark and sweeps 100 kHz to 700 MHz at 40 points a decade. It prints the smallest
ratio of supply amplitude to differential output amplitude over each window of the rows ``psrr_g3`` and
``psrr_g3_band``. The minima are taken over masks of the frequency vector, because a ``.meas`` window
that misses the sweep reads 0 rather than failing.

The receiver as it stood gave -8.9 dB on ``psrr_g3`` and -18.4 dB on ``psrr_g3_band`` at tt, so the
outputs moved 2.8 times as much as the supply. Probing each node's gain from VDD (extracted stage, tt,
scratch copies of the bench before and after the changes below) gave the chain of the third review (G5).
VREF's filter capacitor XCRF returned to VDD, so VREF followed VDD above 265 kHz, the booster held IN
on VREF, GA and F followed IN, and MN1B's gate GB, filtered to VSS, stayed put. MN1B's gate-source
voltage then carried the ripple, and so did the current in XRIN and the photodiode. After the changes
IN, GA and F are 29 to 35 dB under the supply at 1 MHz, and they rise again above 10 MHz.

=========================  ==========  ==========  ==========  ==========  ==========  ==========
Node, gain from VDD (dB)   1 MHz       100 MHz     690 MHz     1 MHz       100 MHz     690 MHz
                           before      before      before      after       after       after
=========================  ==========  ==========  ==========  ==========  ==========  ==========
VREF                       -0.7        -0.3        -0.3        -36.4       -47.9       -46.7
IN                         -1.6        -1.3        -0.8        -33.1       -33.1       -13.0
GA                         +1.7        +2.5        +11.5       -28.9       -21.1       +0.3
F                          -4.1        -3.4        +5.0        -34.7       -28.9       -7.1
GB                         -18.6       -35.4       -30.1       -37.9       -44.5       -50.4
MN1B gate to source        -4.4        -3.7        +4.9        -40.8       -29.4       -7.1
S2DP                       -3.8        -4.2        +3.8        -0.5        -0.3        +4.1
S2DN                       +6.3        +6.8        +11.2       -0.9        -1.1        -5.8
OUTP - OUTN                +7.9        +8.9        +18.5       -21.0       -10.0       +8.3
=========================  ==========  ==========  ==========  ==========  ==========  ==========

**VREF returns to VSS.** IN feeds the photodiode and XRIN, which both return to VSS, so IN and the node
that the booster copies onto it must be quiet against VSS. The reference chain makes VREF a fraction of
VDD on purpose (0.44 of VDD less the pair's Vsg, for the tail's headroom over the supply range), so VREF
follows VDD by k = 0.4 at low frequency, and the filter sets how far that reaches the input::

  VREF / VDD = k / (1 + j w RRF CRF)

Below the corner of MN1B's gate filter (XRGB and XCGB, near 200 kHz) MN1B's replica current follows the
same chain, and the two currents partly cancel, as the dark operating point intends. Above it only IN
moves, with a weight near Zt / RIN, about 1, on the output. With RRF CRF = 4 us, VREF is 25 dB under
the supply at 300 kHz and 36 dB under it at 1 MHz. RRF stays at 200 kOhm and XCRF is 20 pF. The probe
reads VREF at -36.4 dB at 1 MHz. Shorter filters lose the 0.1 to 1 MHz span and longer ones gain nothing
there, because other paths set it (see the attempts below).

**A PMOS in its own well on VSS is depleted, not accumulated.** With its gate near 0.33 V over an n-well
on VSS, a PMOS sits between its threshold and its flat-band voltage. Small AC runs (1 MHz, scratch
deck, 200 um by 1 um unless named) gave:

===========================================  ==========  ==========  ==========
Device, gate at 0.33 V                       tt          ss_cold     ff_hot
===========================================  ==========  ==========  ==========
PMOS, channel and well on VDD (as built)     2.44 pF     2.39 pF     2.50 pF
PMOS, own well on VSS                        0.68 pF     0.65 pF     0.72 pF
NMOS, L = 1 um, channel on VSS               1.87 pF     1.41 pF     2.09 pF
NMOS, 40 um by 10 um, channel on VSS         4.02 pF     3.63 pF     4.30 pF
===========================================  ==========  ==========  ==========

The long NMOS gives 9 to 11 fF/um2 at every corner, since its threshold at L = 10 um is near 0.2 V.
XCRF is therefore an NMOS of 200 um by 10 um, laid out as sixteen single fingers in four rows between
substrate ties. The cell grew from 491.0 to 556.4 um in height.

**XCRF's gate leakage lowered IN at ff_hot.** The NMOS draws 11.5 nA out of VREF at ff_hot, 2.3 mV
across XRRF, while the old PMOS pushed 19 nA in (3.8 mV up). IN fell by 6 mV and the servo's standing
current with it, to 1.72 uA against the 2 uA of ``servo_standing`` (op, ff_hot). For a given RC the
drop does not depend on how R and C are split, since the leakage scales with the capacitor's area. XRREF
was lengthened to raise VREF at every corner, which also raises the servo's current at ss_cold, where
its low-frequency bump grows with it:

=================  ==========================  ==============================
XRREF length       servo_standing, ff_hot      peaking_g2, ss_cold
=================  ==========================  ==============================
53.3 um            1.72 uA                     0.63 dB
53.7 um            2.49 uA                     1.04 dB
54.0 um            3.06 uA                     1.29 dB
55.0 um            4.92 uA                     1.64 dB (missed)
=================  ==========================  ==============================

XRREF is 53.7 um. The peak at setting 2 comes with the servo's loop (the low corner at setting 2 moves
from 137 to 165 kHz at ss_cold along with it), so that margin belongs to the servo, not to VREF.

Attempts (``psrr`` minima over four spans, schematic stage with wire loads, tt, scratch copies of the
bench):

=====================================  ==========  ==========  ==========  ==========
XCRF and XRRF                          0.1-1 MHz   1-10 MHz    10-100 MHz  0.1-0.7 GHz
=====================================  ==========  ==========  ==========  ==========
PMOS to VDD, 3 pF, 200 kOhm (before)   -8.0        -8.2        -8.9        -18.6
NMOS to VSS, 4 pF, 200 kOhm            7.0         17.1        11.3        -7.0
NMOS to VSS, 10 pF, 200 kOhm           15.3        22.1        10.7        -7.5
NMOS to VSS, 10 pF, 500 kOhm           21.0        22.4        10.7        -7.5
NMOS to VSS, 20 pF, 200 kOhm (built)   20.2        21.5        10.4        -7.7
=====================================  ==========  ==========  ==========  ==========

Every filter of 4 us or more lands within 1 dB of the same figures (10 us gave 20.2 and 21.8 dB),
because the rest is set by other paths.

**The paths that remain run through blocks outside the reference.** To find them, scratch copies held
one group of devices on a second, quiet supply of the same DC voltage, one group at a time, with the
built filter (schematic stage, tt; the quiet supply exists only in these copies):

==============================================  =========  =========  ==========  ===========
Held quiet                                      0.1-1 MHz  1-10 MHz   10-100 MHz  0.1-0.7 GHz
==============================================  =========  =========  ==========  ===========
nothing (built)                                 20.2       21.5       10.4        -7.7
the well of the servo's coarse source XMPC      20.2       21.5       15.1        -3.2
the whole DC servo                              19.9       21.1       18.4        -1.3
the regulation pair's bulks                     20.1       21.3       13.8        -4.6
the tail, its mirror and the level shift        17.3       18.1       9.7         -6.8
the DC servo and the pair's bulks               19.7       20.9       21.9        2.8
the DC servo, the pair's bulks and the tail     16.9       17.7       19.2        18.4
the bias block (extracted stage)                23.0       21.6       10.2        -7.9
==============================================  =========  =========  ==========  ===========

- XMPC is 200 um wide with its drain on IN and its n-well on VDD, so its drain junction couples IN to
  VDD. A capacitive current into IN is indistinguishable from photocurrent, and it rises 6 dB an
  octave, which is the slope of the outputs' gain from VDD above 10 MHz. The rest of the servo adds
  3 dB more at 10 to 100 MHz.
- MP2A and MP2B have their bulks on VDD, so body effect moves the tail node T at -13 dB from VDD, and T
  drives IN through MP2A's gate-source capacitance. With the bulks held quiet T falls to -21 dB.
- From 1 to 10 MHz the floor is 20.2 to 23.6 dB over corners. MN1A is a regulated cascode, while MN1B's
  drain follows VDD through RLN with only its own output resistance (L = 0.13 um) against it. At 1 MHz
  S2DN drops 0.9 dB against S2DP's 0.5 dB (tt), which is -26 dB of differential at S2D, and the gain
  stage and buffers add about 5 dB to it.
- The bias block's current moves by -8 dB per volt of supply (40%) below 100 kHz (extracted stage, tt).
  Its beta multiplier's NMOS XMN2 has its drain on vbp, which follows VDD, and the core's loop amplifies
  that drain conductance. A scratch copy with XMN2 held by an ideal cascode brought the sensitivity to
  -23.6 dB at 100 kHz and the 0.1 to 1 MHz minimum from 19.9 to 21.7 dB.
- A real cascode on XMN2 was then tried in the bias block (XMN2C, its gate on a long NMOS diode fed by
  a unit PMOS, XR1 shortened to 40.4 um to bring the current back to 20 uA at tt). It gave -20.7 dB of
  sensitivity at 100 kHz and 21.6 dB from 0.1 to 1 MHz at tt (psrr minima, scratch copy), and the
  start-up bench settled at every corner. But with XMN2's drain held low the core's current spread over
  corners widened from 12.8 to 29.8 uA to 11.6 to 31.6 uA (startup bench, ss_cold and ff_hot), and
  ``pair_margin`` at ss_hot fell from 62.0 to 52.1 mV against its 50 mV. The bias block was left as
  built, since the rows would still be bound at 10 to 700 MHz by the first two paths.
- The gain stage and the buffers add nothing measurable: holding them quiet moves no span by more than
  0.1 dB.

The rows stay on the pending list. Meeting them needs the coarse source's well (or its drain) kept off
IN, the pair's bulks on a node that follows T, and a cascode or a supply-tracking gate for MN1B.

Results of ``signoff sim`` of ``psrr`` on the extracted stage, before (the bench on commit 408bbfe's
circuit) and after (this section's circuit), with the smallest value over two sub-spans:

=======  ===============  ===============  ===============  ===============  ===============
Corner   psrr_g3 before   psrr_g3 after    0.1 to 1 MHz     1 to 10 MHz      psrr_g3_band
                                           after            after            before, after
=======  ===============  ===============  ===============  ===============  ===============
tt       -8.9 dB          10.2 dB          19.8 dB          21.1 dB          -18.4, -7.9 dB
ss_cold  -8.0 dB          10.5 dB          19.1 dB          23.6 dB          -18.2, -8.6 dB
ss_hot   -7.9 dB          9.8 dB           20.1 dB          22.7 dB          -17.2, -7.5 dB
ff_cold  -9.4 dB          11.1 dB          20.0 dB          20.8 dB          -18.3, -7.1 dB
ff_hot   -9.2 dB          10.7 dB          19.7 dB          20.2 dB          -17.6, -6.5 dB
=======  ===============  ===============  ===============  ===============  ===============

The other rows of ``ac``, ``ac_lit``, ``noise``, ``balance_corners``, ``stability``, ``op`` and
``powerup`` were run at the five corners with the final circuit (``signoff sim``, no mismatch samples)
and are met, apart from ``lf_lit_g3``, which was pending before. Against the CI run of 6027279 the
figures that moved are the following:

=========================  ========  ================  ================
Row                        Corner    CI of 6027279     After
=========================  ========  ================  ================
servo_standing             ff_hot    4.19 uA           2.49 uA
peaking_g2                 ss_cold   0.71 dB           1.04 dB
lf_corner_g2               ss_cold   141.4 kHz         165.1 kHz
lf_corner_g0               ss_hot    31.7 kHz          41.1 kHz
lf_corner_g0               ff_hot    11.1 kHz          41.2 kHz
noise                      ss_hot    227.9 nA          224.7 nA
noise                      ff_hot    224.2 nA          221.7 nA
powerup_offset             ff_hot    0.34 mV           0.14 mV
=========================  ========  ================  ================

Noise fell by 1.6 to 3.3 nA at every corner and the bandwidths rose by 0.7 to 1.3%, neither traced to
its cause. With 20 mismatch samples, ``servo_reserve`` at ss_cold reads 17.6 uA at worst (18.9 in CI)
and ``powerup_offset_mismatch`` 5.06 mV at ff_hot and 4.68 mV at ss_cold (5.30 and 4.80 in CI).
``balance_cold_mismatch``, pending before, reads 1.34 dB with 5 of 20 samples over 1 dB, against
1.32 dB and 4 samples in its pending reason. ``gain_step``, ``compress``, ``receive``, ``prbs`` and the
crossings were not rerun. ``signoff run signoff/tia_input.toml`` passes with the new rows (DRC, LVS with
63 devices, 1,730 fF of extracted wiring, 41,349 um2).

Supply rejection, second round
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reworked servo the ``psrr`` bench read 14.0 dB on ``psrr_g3`` and -4.7 dB on
``psrr_g3_band`` at tt (``signoff sim``, commit 1cc1550). The two paths above 10 MHz were cut as
follows.

**The coarse and overflow sources sit in a quiet well.** XMPC and XMPE have their drains on IN, and
their wells now sit on NWQ, which XRNW holds at VDD and XCNW decouples to VSS. The drain junctions
(capacitance Cd) then inject a current ``i = s Cd vNWQ`` into IN, with::

  vNWQ / vDD = (1 + s RNW Cs) / (1 + s RNW (CNW + Cs + Cd))

where Cs is the source junctions on VDD. Above the corner ``1 / (2 pi RNW CNW)`` the injection stops
rising and stays at the level that the old connection gave at the corner, while the capacitive divider
``Cs / CNW`` bounds it from below. With the kit's default junction areas Cs and Cd of both devices come
to a few tenths of a pF (an estimate, not simulated), so a 10 pF XCNW keeps the divider near 30 dB.
XCNW is a long NMOS with its gate at 1.2 V, which leaks 0.29 uA at tt (58 mV across a 200 kOhm trial
resistor, scratch operating point), so XRNW is 20 kOhm. That puts the corner at 0.8 MHz, more than a
decade under the 10 to 100 MHz span, and leaves 6 mV of forward bias on the source junctions at tt.
Both devices are off in the dark, so the body effect of the ripple between their sources and the
quiet well costs nothing at the bench's operating point.

XMPF, the fine source, stays in the VDD well. It carries the dark current (9 uA at tt), and with its
well quiet its body effect turns the supply into an output current ``gmb vDD / (1 + gm RFO)``, flat
with frequency, which lowered the 0.1 to 1 MHz span by 2.6 dB (attempts below).

**The regulation pair's bulks are on T.** MP2A and MP2B and their dummies DPAIR are in an n-well of
their own on T, tapped on the row above the pair, with a VSS tap row in place of the VDD tap below it.
The supply then moves no threshold of the pair, and T no longer drives IN through MP2A's gate
capacitance. The bulk on the source removes the body effect of about 0.3 V of source-to-well bias, so T
fell by 44 mV at tt (0.906 to 0.862 V, scratch operating point on the extracted stage with the pair's
bulks moved in the netlist). The headroom stack on the pair's side is

  VDD = Vsd(MPT) + Vsd(MP2B) + Vgs(MLB)

and T's fall moves 44 mV from MP2B to the tail MPT. On the op bench at ss_hot ``pair_margin`` rose
from 62.0 to 75.0 mV, now bound by MP2B, with the tail at 98.3 mV, and ``booster_gain`` reads 11.4
(11.6 before), so the pair was not re-centred.

Attempts (``psrr`` minima over four spans, extracted stage, tt; the scratch runs are copies of the
bench's run folder with the netlist edited, the last lines are ``signoff sim``):

================================================  =========  =========  ==========  ===========
Change                                            0.1-1 MHz  1-10 MHz   10-100 MHz  0.1-0.7 GHz
================================================  =========  =========  ==========  ===========
none (main, scratch copy)                         20.2       20.4       14.0        -4.7
XMPF, XMPC, XMPE in a quiet well (200 kOhm)       17.6       17.7       14.5        -3.7
XMPC, XMPE in a quiet well (200 kOhm)             20.2       20.4       15.3        -3.8
the pair's bulks on T (netlist only)              20.1       20.3       17.6        -1.3
both, 200 kOhm and 10 pF                          20.1       20.3       19.1        -0.1
both, 20 kOhm and 10 pF                           20.1       20.3       19.1        -0.1
both, 20 kOhm and 5 pF                            20.1       20.3       19.0        -0.1
both, pair in its own well (a86e494, signoff)     20.0       20.2       20.0        1.0
================================================  =========  =========  ==========  ===========

The drawn well on T adds 0.9 dB at 10 to 100 MHz and 1.1 dB in the band over the netlist edit. This
was not traced. On the circuit of a86e494 two more scratch copies held one block on a quiet supply:
the whole DC servo gave 22.3, 22.3, 21.6 and 2.8 dB over the four spans, and the bias block gave
20.0, 20.3, 20.0 and 1.0 dB. The servo's remaining share therefore lies in its own current paths (the
fine source and the transconductor that sets it), which are outside this round, and the bias block no
longer limits the 0.1 to 1 MHz span. The 1 to 10 MHz floor of MN1B's drain conductance and the bias
block's sensitivity were not worked on.

Results of ``signoff sim`` of ``psrr`` on the extracted stage, commit a86e494:

=======  ================  ==================
Corner   psrr_g3           psrr_g3_band
=======  ================  ==================
tt       19.98 dB          1.04 dB
ss_cold  20.52 dB          -0.54 dB
ss_hot   21.45 dB          0.78 dB
ff_cold  19.51 dB          2.35 dB
ff_hot   19.75 dB          3.41 dB
=======  ================  ==================

At tt the minimum of ``psrr_g3`` falls at two places, near 0.6 MHz (20.0 dB) and at the window's
upper end at 100 MHz (20.0 dB). ``psrr_g3`` misses by 0.5 dB at worst (ff_cold) and ``psrr_g3_band``
by 0.5 dB at ss_cold, so both rows stay on the pending list.

The other rows of ``ac``, ``ac_lit``, ``noise``, ``noise_lit``, ``op``, ``stability``, ``powerup`` and
``balance_corners`` were run at the five corners on commit a86e494 (``signoff sim``, no mismatch
samples) and are met, apart from ``lf_lit_g3``, which was pending before and moved up by 7 to 13 kHz
(348, 379 and 443 kHz at tt, ff_hot and ff_cold, against 341, 373 and 430 kHz in its pending reason).
That shift was not traced. The closest figures to their limits:

=========================  ========  ==========
Row                        Corner    Figure
=========================  ========  ==========
bw_g3                      ss_hot    756.2 MHz
peaking_g0                 ss_cold   0.85 dB
peak_lit_g3                ff_cold   1.19 dB
noise                      ff_hot    213.8 nA
noise_lit                  ff_hot    240.7 nA
noise_lit                  ss_hot    240.5 nA
pair_margin                ss_hot    75.0 mV
booster_gain               ff_hot    10.3
servo_standing             ff_hot    2.92 uA
regulation_stability       ss_cold   50.7 deg
balance_gain_corners       ss_cold   0.67 dB
=========================  ========  ==========

``signoff run signoff/tia_input.toml`` passes with the pair's well on T (DRC, LVS, extraction,
41,207 um2).

Balance at the lower settings
-----------------------------

**At setting 0 the outputs were in phase, and at setting 1 they were up to 2 dB apart.** The balance rows
ran at setting 3 alone, and nothing looked at S2D at settings 0 to 2. The ``balance_settings`` bench now
gives the amplitude and phase balance at S2D at settings 0, 1 and 2 at 100 MHz at every corner (``signoff
sim`` at 2ea832e, extracted): 15.4 to 28.6 dB and 141 to 179 degrees at setting 0, 1.63 to 1.93 dB at
ss_cold, ss_hot and ff_cold at setting 1 with up to 12.0 degrees at ss_cold, and within 0.81 dB and 5.8
degrees at setting 2.

The cause is the load, not only the currents. With iA the current of MN1A and its copies into S2DP and
k iA the antiphase current into S2DN, Zc the impedance that each output sees for the common mode and Zd
that for the difference (half of the differential load), the outputs' common mode against their
difference is ::

  (vP + vN) / (vP - vN) = c Zc / Zd,   c = (1 - k) / (1 + k)

and an amplitude error of 1 dB is a real part of 0.057, a phase error of 10 degrees an imaginary part of
0.087. The gain segments sit across the outputs and load only the difference, so Zc stays at the 1 kOhm
load while Zd falls: Zc / Zd = 1000 / (1000 || 728) = 2.4 at setting 2, 6.4 at setting 1 (with 247 Ohm)
and 12.3 at setting 0 (with 169 Ohm). The settings-2 figures give c from -0.020 + 0.019j (ss_cold) to
+0.019 + 0.017j (ss_hot): MN1B in weak inversion and MN1A in strong inversion drift apart with
temperature, and the antiphase current lags by about one degree. Times 6.4 that is 0.13, or 2.2 dB, at
setting 1, as simulated (2.0 dB at ss_cold, scratch deck on the schematic stage). At setting 0 the
current itself falls short as well: the three copies of MN1B load F with three times MN1B's
transconductance and no copy of MF drives them, so the gain alpha from GA to F falls from 0.48 to 0.33
(op and AC at tt), and the booster's gain cut at setting 0 takes A / (1 + A) from 0.93 to 0.82. c is then
about 0.10, and times 12.3 the common mode outweighs the difference.

**Fix: a split termination on segment 2.** Segment 2's switch is split into two halves, each twice the
old width so that the segment keeps its resistance, and their midpoint MCM, which sits at the outputs'
common mode, is held to VSS by a 20 pF MOS capacitor. At 100 MHz the capacitor is -j80 Ohm, the switch half
119 Ohm and the capacitor's switch 59 Ohm (op at tt), and each output sees for its common mode
1000 || (247 + 119 + 2 (59 - j80)), about 340 Ohm, at setting 1, so Zc / Zd falls from 6.4 to about 2.2.
The simulation gives 2.6 times less common mode at setting 1 (0.153 to 0.058 at ss_cold, extracted),
against 2.9 from the expression. The capacitor is switched off at setting 0 by a PMOS on SW3,
and a 100 kOhm keeper holds its plate at MCM meanwhile. Two small PMOS devices held on (0.5 um by 2 um)
keep MCM at the outputs' common mode while segment 2 is off; they carry the capacitor's gate leakage, 0.2
uA at tt and 0.8 uA at ff_hot. Setting 1 now holds within 1 dB and 10 degrees at every corner
(``balance_settings``, extracted, commit 2ea832e before and 4f07826 after):

========  ======================  ======================  ======================  ======================
Corner    Setting 1 before        Setting 1 after         Setting 2 before        Setting 2 after
========  ======================  ======================  ======================  ======================
tt        0.24 dB, 9.4 deg        0.04 dB, 3.7 deg        0.02 dB, 4.8 deg        0.01 dB, 5.2 deg
ss_cold   1.93 dB, 12.0 deg       0.67 dB, 5.0 deg        0.81 dB, 5.8 deg        0.79 dB, 6.2 deg
ss_hot    1.63 dB, 9.6 deg        0.68 dB, 3.7 deg        0.79 dB, 5.2 deg        0.80 dB, 5.6 deg
ff_cold   1.80 dB, 9.6 deg        0.57 dB, 4.0 deg        0.67 dB, 4.5 deg        0.66 dB, 4.9 deg
ff_hot    0.78 dB, 8.0 deg        0.34 dB, 2.8 deg        0.47 dB, 4.1 deg        0.47 dB, 4.4 deg
========  ======================  ======================  ======================  ======================

Setting 0 reads 15.6 to 32.1 dB and 162 to 177 degrees after, as before.

The split termination acts only where the capacitor is small against the segment. At setting 1 at ss_cold
the amplitude error is 0.97 dB at 20 MHz and 1.44 dB at 10 MHz, against 2.2 dB at every frequency before
(scratch AC sweep on the schematic stage, ss_cold and ff_cold alike). The rows are at 100 MHz.

**Setting 0 stays open.** The attempts, on the schematic stage with a scratch copy of the balance deck
unless noted:

.. list-table::
   :header-rows: 1
   :widths: 56 24 20

   * - Attempt
     - Setting 0 at S2D
     - Cost
   * - None (commit 2ea832e, extracted)
     - 15.4 to 28.6 dB
     - -
   * - One more MF (18 um) at setting 0 with a drain switch, F sink 263 Ohm
     - 6.0 to 14.4 dB
     - 0.7 mA at setting 0
   * - Two more MF at setting 0 (alpha back to 0.48)
     - 0.33 to 6.6 dB
     - 7.94 mW at tt
   * - Two more MF, and the split termination on segments 2 and 3 with 20 pF
     - 0.30 to 1.55 dB
     - 7.94 mW at tt
   * - One more MF, and the split termination on segments 2 and 3 with 20 pF (extracted)
     - 1.46 to 2.63 dB, 0.0 to 7.0 deg
     - compression 1.87 dB at ss_cold
   * - The one before on the schematic, centred: booster cut XRA0 at 3 and 4 kOhm, MN1B's copies 1.1
       and 1.2 times wider, MF's copy switched at its source
     - up to 0.45 dB better (XRA0), no change (copies), 0.5 dB worse (source switch)
     - -

Restoring alpha with resistive sinks on F costs about twice MF's current, because the sinks load F as
much as the copies do. More decisive is the compression row at setting 0: the antiphase side expands with
its square law, as at setting 1 (Input range), and the weak antiphase drive at setting 0 is part of why
compression stays at 0.96 dB at ss_cold. With one more MF and the split on segments 2 and 3 the
compression bench read 1.88 dB at ss_cold, with that split alone 1.28 dB, and with segment 2's split
alone 1.21 dB (``compress`` at ss_cold, schematic), against the limit of 1 dB. Setting 0 therefore keeps
its old antiphase branch, and the split termination's capacitor is off there. ``balance_gain_g0`` stays
on the pending list with this cause; the phase at setting 0 is also unmet.

**Switch halves of the old width broke setting 0.** A first cut of the split used halves of the old
switch's width, with the resistors shortened from 247 to 124 Ohm to keep the segment's resistance. That
kept the switches' junctions on G2P and G2N as before and gave setting 3 740 MHz at ss_hot, but the PMOS
switches then carried half of the segment's resistance, and their resistance moves with the swing:
compression rose to 1.07 dB and setting 0's 1 dB input point fell from 897 to 480 uA pp at ss_cold
(``compress`` and ``in_1db``, extracted). Halves of twice the width keep the switches' share as before
(0.96 dB, 896 uA pp).

**The split cost bandwidth at setting 3.** The first drawn split gave bw_g3 at ss_hot 700.2 MHz against
758.9 before (``ac``, extracted), while the schematic stage lost only 17 MHz. Its keepers were long rppd
bars in a row of their own, which put 8 fF of trunk on each output; moved to G2P and G2N they gave 700.4
MHz, and as small PMOS devices beside the switches 709.9 MHz. Taking the extracted netlist apart showed
the cause: the wiring of the segments' inner nodes G1P to G3N. At 700 MHz those nodes load S2DP and S2DN
through their resistors almost as if they sat on the outputs, and the new devices lengthened their tracks
and coupled them to each other and to MCM; with the capacitors of those nets taken out of both extracted
netlists, the old and the new stage differed by 2% at 700 MHz instead of 8%. The segment nets are now
spaced as sensitive nets in the layout, and bw_g3 at ss_hot is 721.6 MHz (740.2 with the halves of the
old width above). Keepers 6 um long, which should have loaded the outputs less, gave 701.3 MHz, because
the longer devices moved the tracks again. The cell grew from 568 to 710 um in height, most of it the 20
pF capacitor.

**The supply rejection rows are now met.** psrr_g3 reads 20.15 dB at ff_cold (19.50 in the CI run of
4653611) and psrr_g3_band 0.26 dB at ss_cold (-0.44), ``signoff sim`` of psrr at 4f07826. Taking the
keepers out of the extracted netlist lowers the band figure at ss_cold to 0.04 dB, and switching the
capacitor off to 0.24 dB; the rest of the change was not traced.

**The step from setting 0 to 1 moves the output a little more.** The capacitor is switched in at that
step, and the gain-step bench reads 8.01 mV at tt against 6.93 before (``signoff sim`` of gain_step at
tt on both stages) and 18.51 mV at ff_hot against 16.74 (CI runs of 61ce370 and 4653611). The row was
already missed at every corner and stays on the pending list.

**Power at setting 0.** The ``op_settings`` bench now prints the supply power at each setting in the
dark, and the ``power_settings`` row bounds the largest at tt by the specification's 8 mW: 6.67 mW, at
setting 0.

Model
-----

The model (``model/pontia_rx.va``) is a unilateral two-port per setting, with its parameters fitted by the
model bench from the blocks' responses at the corner that signoff runs. Its equations:

- Input impedance ``Zin(s) = rin (1 + tzin s) / (1 + ain1 s + ain2 s^2)``. The booster makes ``Zin`` rise
  like an inductance from about 100 MHz and resonate with the input node's capacitance near 1.3 GHz, so a
  resistor and one pole would miss the input pole.
- Transimpedance from the current drawn out of IN to S2D,
  ``Zt(s) = zt (1 + bt1 s + bt2 s^2) / ((1 + tpt s)(1 + at1 s + at2 s^2))``. The output pole is ``tpt``,
  the complex pair carries the peaking, and the zero pair the peaking control and the high-frequency
  feed-through.
- The gain stage ``ag / (1 + ag1 s + ag2 s^2)`` with a ``tanh`` swing limit ``vlim`` at its input, and the
  buffers ``ab / (1 + tb s)`` into 100 fF, so the output pole includes the next stage's load. OUTP and
  OUTN sit at ``vcm`` plus and minus half the difference.
- The DC servo as an integrator from the output difference into IN, ``ks`` per setting, so that the
  receiver's low corner is ``fL = ks |H(10 MHz)| / 2 pi``.
- Noise as a white and a flicker current at IN and a white voltage in series with it. Behind a photodiode
  ``C`` with series resistance ``R`` they refer to its current as
  ``S(f) = (inw + ifl/f)(1 + (w R C)^2) + enw (w C)^2``, which is linear in the three terms.

With the photodiode outside the model, the input pole is the current divider
``Ipd / (1 + s C (R + Zin(s)))``, the plan's ``1/(2 pi (Cpd (Rs + Zin) + Cin Zin))`` with ``Cin`` inside
``Zin``. At tt and setting 3 ``Zin`` is 87 Ohm at low frequency, 182 Ohm at 630 MHz and 304 Ohm at
1 GHz. With 0.5 pF and 50 Ohm the divider rises by 0.96 dB near 630 MHz and crosses -3 dB near 1.05 GHz
(scratch run of the receiver at tt, commit ff0dfa3).

**How the blocks are run.** The bench runs the whole receiver once per setting and takes each block's
response as a ratio of node voltages: ``Zin`` and ``Zt`` against the current through the photodiode's
series resistor, the gain stage as GOUT over S2D and the buffers as OUT over GOUT. Each block therefore
sees its own source, its real next-stage load and its own operating point, which a block alone on ideal
sources would not. The receiver's transistor response comes from the same runs, so the bench compares the
model with transistors that it simulated itself. A ``.noise`` run at setting 3 gives the input-referred
density for the noise terms, and a DC sweep of the gain stage on its buffers, at the input stage's common
mode from the same operating point, gives ``vlim``. The fit is a Sanathanan-Koerner least squares on
relative error from 2 MHz to 4 GHz. It refuses a pole in the right half-plane and a fit that misses its
data by more than 50% inside the band. The servo's corner is read from the receiver's response below
10 MHz, and the bench then compiles the model with OpenVAF and runs its AC, ``.noise`` and a 1.25 Gb/s
PRBS7 at 20 uA pp.

**Agreement.** The model bench in the CI run of 6027279, on the extracted input stage:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth error, settings 0 to 3
     - Model bandwidth, setting 3
     - Eye (model)
     - Noise, model against transistors
   * - tt
     - 0.9, 0.6, 1.2, 2.2%
     - 920 against 900 MHz
     - 95.6%
     - 211 against 208 nA
   * - ss_cold
     - 1.5, 0.5, 0.8, 2.5%
     - 821 against 802 MHz
     - 92.9%
     - 193 against 190 nA
   * - ss_hot
     - 1.2, 0.8, 1.3, 2.1%
     - 765 against 749 MHz
     - 95.8%
     - 231 against 228 nA
   * - ff_cold
     - 0.9, 0.4, 1.0, 2.3%
     - 1079 against 1055 MHz
     - 90.7%
     - 191 against 188 nA
   * - ff_hot
     - 0.7, 0.6, 1.3, 2.1%
     - 981 against 961 MHz
     - 96.4%
     - 227 against 224 nA

The largest error is at setting 3, where the peaking pair's zero pair lies near 4.6 GHz at the band's
edge. A first try with a first-order numerator and a second-order denominator for ``Zt`` missed by 34 to
111% at settings 1 to 3 (scratch fit of a tt run), because the fit spent its freedom on the flat
feed-through above 3 GHz. The third pole and second zero fixed it. The first CI run of the bench (commit
7b6e117) failed the fit of setting 3 at ss_cold: its relative error reached 62% near 4 GHz, where the
response lies 50 dB under its 100 MHz value. The fit now floors each error's weight at a thirtieth of the
100 MHz value and judges only the points within 20 dB of it, which also took the error at setting 3 and
tt from 3.4 to 2.2%. The servo is a plain integrator, so the model's response below its corner falls at
20 dB per decade, while the transistors' servo and MN1B's gate filter give a shelf between about 10 and
200 kHz. Neither the eye nor the bandwidth sees the difference.

**The model's fault.** The gain stage's tail mirror drawn at 7x in place of 70x (the ``gain_tail_ratio``
fault) leaves the pair at 0.14 mA. The model, fitted to the faulty blocks, gives 59.5 dBOhm at setting 3
against the 71.2 dBOhm of the intact receiver, and agrees with the faulty transistors within 2.5% on
bandwidth (scratch copy of commit 6027279 at tt). The project row ``model_zt_max`` holds the model's
transimpedance at setting 3 to the specification's 60 dBOhm, and it is the row that the fault fails; the
CI run of 6027279 caught it with the other two faults.

Corners and crossings
---------------------

The balance bench also runs nominally at every corner (``balance_corners``), beside the locked rows that
draw 20 mismatch samples at tt. ``make crossings`` runs each block's shortest bench once at six corners
that CI does not sign off, and writes the Crossings document. The latest run, at commit 5714234 with the
extracted input stage and the servo reworked for light, misses two rows: the booster's margin at ss with
bcs passives and 85 C (31.7 mV against 50 mV) and the nominal balance at ss, 1.26 V and -40 C (1.03 dB
against 1 dB). Both stand on the pending list. The paragraphs below are from the run at commit 95be0a0,
on the first cut.

**No corner outside sign-off.** signoff judges every row at every corner of a configuration and has no key
for a corner that it should not sign off, and ``--at`` moves supply, temperature and parameters but not
the passive libraries. The crossings are therefore corners of ``tools/crossings.toml``, which includes the
project's configuration and lies outside ``signoff/``, since CI runs every configuration there. The
passive crossings are run at both temperatures of their process corner.

**Balance misses at ff_hot and at two crossings with no mismatch.** ``balance_corners`` gives 1.32 dB at
ff_hot and 0.07 to 0.74 dB at the other corners. At the crossings it gives 1.71 dB at ff, 1.14 V, 85 C and
1.02 dB at ss, 1.26 V, -40 C. The booster pair is in triode at ff_hot and at ff, 1.14 V, 85 C (-85 and -88 mV on the
op bench), but the error does not follow its margin. At ss with bcs passives and 85 C the pair is 41 mV
and its tail 124 mV into triode and the error is 0.73 dB, and at ss, 1.26 V, -40 C the pair is saturated by
46 mV and the error is 1.02 dB with the gains from IN to MN1A's and MN1B's gates within 2% (2.40 and 2.36). So the pair's
triode is not the whole cause. The rows stay pending until the reworked input stage is run again.

**A peak search outside the sweep reads 0.** ngspice's ``meas ... max`` over a window that misses the run
returns 0 with no error, so the sentinel in ``ac_sweep.inc`` never caught it. A trial with the window moved
to 30 to 40 GHz (``ac`` at tt, not committed) printed a peaking of -64 dB, which only signoff's rule on
negative figures stopped. The sweep now stops with no figure when the peak lies below the 100 MHz value,
and a failed -3 dB search stops it too (same trial with the search window cut to 1 MHz).

**The power bench could print 0 mW.** The supply voltage's measure started from 0, so a failed measure
gave a power of 0. Both measures now start from -1 and stop the bench (trial with the window moved past
the run, ``power`` at tt).

**Power with light.** The first cut's servo sourced the mean photocurrent from VDD through a 1 to 1
mirror, so each mA of mean drew 2 mA from the supply (7.06 mW idle, 7.65 mW with 0.25 mA and 8.25 mW with
0.5 mA at tt). The reworked servo's coarse source is a hundredfold copy of a diode that carries a quarter
of the transconductor's excess current, so the mean costs little more than itself: 6.20 mW idle, 6.57 mW
with 0.25 mA and 6.88 mW with 0.5 mA (``power`` at tt in the CI run of 1ed4092).

**The F-side loop could reach unity unseen.** The stability bench prints only the peak of the loop closed
on F, which has no row, so a peak above unity went to stderr and the bench still passed. The bench now
exits non-zero with no figure when that loop reaches unity. A tank loop peaking at 1.82 at 100 MHz is the
test case.

**Limits of the block rows.** The gain stage's row asks for 4 dB. The input stage gives 59.6 dBOhm at
setting 3 and tt (64.2 dBOhm at the outputs, less the gain stage's 6.1 dB, plus the buffers' 1.5 dB
loss), so 4 dB less the buffers' 1.6 dB leaves 2 dB over 60 dBOhm. For the bandwidth rows, three poles combine as
1/f^2 = 1/f1^2 + 1/f2^2 + 1/f3^2, so a 1 GHz input stage followed by two 2.5 GHz poles keeps 0.87 GHz. The
``gain_block`` bench gives 3.2 to 4.5 GHz for each over the corners and crossings.

**The gain stage's PMOS sources reach triode at ff.** ``gain_block`` gives a margin of -1.4 mV at ff_hot
and -0.6 mV at ff, 1.14 V, 85 C, 2.7 mV at ss with bcs passives and 85 C, and 41 to 97 mV elsewhere,
against the 40 to 60 mV noted for them above. No row judges it yet.

ngspice
-------

- ``vector(n)`` returns 0 to n-1, not n zeros, so a Gray-code table built from it selected the wrong
  settings. The benches use ``compose ... values``.
- ``meas`` keeps its old value when it fails, so every figure that a bench prints is checked against a
  sentinel or counted on a grid, and a failure ends the run with ``quit 1``.
- Every ``name = number`` line that ngspice prints, ``meas`` results included, is read as a figure.
- Vectors made before ``linearize`` are not seen from the new plot.
- The kit's MOS subcircuit evaluates ng in an ``.if``, so ng must be a literal and cannot be swept with
  ``alterparam``.

Noise attempts
--------------

The noise row is not met. Each attempt is from the ``noise`` bench of the whole receiver:

1. First cut, MP2B on a low-pass replica of IN: 566 nA at tt.
2. Cross-coupled regulation, MP2B on F, 200 um pair on 1.8 mA of tail: 401 nA at tt, 338 to 467 nA over
   corners.
3. 2.4 mA of tail, the servo's standing current cut from 55 to 17 uA at tt, and its output mirror made
   1 to 1 so that the diode's noise is no longer multiplied: 367 nA at tt, 311 to 424 nA over corners.
4. Mirror-loaded booster with a level-shift follower, MN1B on a replica bias, MP2B on a filtered reference,
   150 uA in each input device and 1 kOhm loads: 224 nA at tt and 257 nA at ff_hot.
5. About 110 uA in each input device, a 2 mA tail and a longer mirror: 205 nA at tt and 233 nA at ff_hot.
   The bandwidth at setting 3 fell to 746 MHz at ss_hot and the tail went into triode there.
6. VREF from a replica of the pair's Vsg, the pair at L = 0.2 um, the follower's bulk on its source, the
   setting-0 currents and the centred balance: 210 nA at tt, 226 nA at ss_hot, 229 nA at ff_hot, 191 nA at
   ss_cold and 194 nA at ff_cold (commit 0fed0c9). The DC servo's output device gives 66 to 72 nA of this.

With the stage drawn and extracted in place and the reworked servo, the CI run of commit 1ed4092 gives
208 nA at tt, 189 at ss_cold, 227 at ss_hot, 188 at ff_cold and 224 at ff_hot. The specification's
250 nA is met at every corner, and the aim of 225 nA is missed at ss_hot by 2.5 nA.

In attempt 3 at tt the booster pair gave about 150 nA per device, the IN sink 115 nA, MF 110 nA, MN1A 100 nA,
the S2D loads 86 and 73 nA and the gain stage 107 nA. In that topology the antiphase current was derived
from the voltage on IN, so whatever moved IN was copied as signal. The booster's input noise divided by Zin (near 60 Ohm), MN1A's
own noise and any current noise on IN all reached the output, and at 8 mW that floor lay well above
250 nA, which led to the rework of attempts 4 to 6.

Layout
------

The input stage is drawn by ``layout/tia_input.py``, a KLayout script run in batch by ``make layout``.
It places the kit's nmos, pmos, rppd, ptap1 and ntap1 PCells from a device table, in rows centred on one
vertical axis. Each device is drawn as equal parallel units, which LVS merges back, and the long rppd
bars as chains of equal bars joined end to end on Metal1, which LVS merges in series. A MOS row carries
its sources and drains on Metal1 up to Metal2 tracks above the fingers and its gates down to tracks below
the gate straps, so no Metal2 lies over the fingers. Metal3 trunks join the tracks of one net across the
rows.

The cell is 74.3 um wide and 568.2 um tall (42,227 um2, the CI run of 4653611). It was 491.0 um tall
(36,491 um2) before VREF's filter capacitor moved to four NMOS rows of its own, the setting-0 sink and
the peaking plates' hold switches were added and the regulation pair moved into a well on T. In that
run ``signoff run signoff/tia_input.toml`` passes DRC, LVS, extraction, the layout fault and the
stage-alone row, which gives 65.7 dBOhm or more against 56 dBOhm (65.66 dBOhm at ff_hot). The floor
plan below is that of commit ca802c3, with 1,480 fF of wiring then, and the rows added since are named
in the sections on supply rejection and gain steps. The figures and the floor
plan below were first taken on the drawing of commit f8ee87e, which was 92.9 um by 347.5 um. Since then
the setting-0 copies of MN1A (MN1A0, SA0S) joined row 6, the booster gain switch SA1 and its gate filter
(RSA1, CSA1) and the second MN1B filter (RGB0, CGB0) were added at the top, and the tail rows went to
8 um fingers with a tie row between them.

Floor plan, from the bottom up:

====  ===============================================  ==============================================
Row   Devices                                          Arrangement
====  ===============================================  ==============================================
1     switches SW1 to SW3, capacitors CXP1 to CXN2,    P side left, N side mirrored, SB0 at the right
      SB0, in an NWell
2     output loads RLP, RLN and gain segments          dummy, P N, segments P then N, N P, dummy
3     peaking resistors RXP, RXN                       laid flat, mirrored
4     peaking pair MXP, MXN and its switches           SXP2 SXP1, P N N P, SXN1 SXN2
5     MN1B, its replica MRB, MN1B0, SF0                MN1B0, MN1B, MRB, MN1B, MN1B0, dummies
6     MN1A, MF, SIN0                                   MN1A between the two halves of MF
7     RF0, RF, RIN, RIN0                               laid flat, the IN ends of RIN and RIN0 meet
8     regulation pair MP2A, MP2B                       dummy, ABBA ABBA, dummy
9     level-shift follower MFA                         its own NWell on GA, with its tap
10    mirror load MLA, MLB, SA0, then RA0              dummy, ABBA, dummy
11    tail MPT, its mirror MPD, the source MPFS        two rows, MPD on the axis, MPFS beside it
12    filter capacitor CTF                             two rows of two
13    CRF, MPR and MPRB                                MPR between the halves of MPRB
14    RTF, RX, RREF, RRF, RGB                          chains of bars of 32 to 35 um
15    CGB                                              four units
====  ===============================================  ==============================================

IN, GA and D2A sit in rows 6 to 10 round the regulation pair. IN runs from the pair's gate track down to
RIN and MN1A, the pair's drains go up to MFA's gate and the mirror load, and GA crosses the pair from
MN1A and MF to MFA and MPFS. The bias rows, whose nets are slow, sit at the top. Substrate ties run
between the rows and NWell ties beside the PMOS rows, so no P+ active lies more than 20 um from a tie
(LU.a). VDD and VSS each have a 2 um trunk on either side.

We matched as follows:

- The regulation pair is common-centroid in units of eight fingers, with dummies at both ends.
- The mirror load MLA/MLB is common-centroid with dummies.
- MN1B and its replica MRB are side by side at the centre of their row, with the same 0.13 um length,
  and MN1B0 sits outside them. MRB's fingers are 8.17 um against MN1B's 7 um, as the schematic gives.
- MPR sits between the two halves of MPRB.
- The tail, MPD and MPFS share 8 um fingers, MPD on the axis.
- The output loads lie at both ends of the gain segments in the order P N ... N P.
- The peaking pair, its switches and its capacitors are mirrored about the axis.
- Each matched pair of nets (D2A/D2B, S2DP/S2DN, XP/XN, the capacitor nodes and the segment
  midpoints) gets trunks mirrored about the axis over the same height, and in every row tracks of equal
  length side by side.

Dummies have every terminal on their rail, and LVS drops them.

**Wiring coupling, estimated first.** The Metal1 stripes of the PCells couple each source to its drain
along every finger. The kit's Magic rules give a sidewall capacitance of 28.7 aF um/um over the gap less
0.057 um, which is 79 aF per um of gate width at L = 0.2 um (0.42 um gap) and 98 aF at 0.13 um
(0.35 um gap). That predicts 13 fF between D2A and T in the 160 um pair, against 17.6 fF extracted. In
MN1B0 it predicts 17 fF between F and B0, and 23 fF once the B0 stripes that run on past the F track
are counted, against 26.5 fF extracted. This part is fixed by the PCells. Two Metal3 trunks at the
0.8 um gap of neighbouring slots couple about 50 aF/um, and 16 aF/um with two slots kept clear, so an
S2DN trunk beside XP over 68 um should lose 2.3 fF to the guard. It lost 2.7 fF.

**Neighbouring trunks coupled the sensitive nets.** In the first extraction of this drawing (``signoff
extract``), trunks at the 0.8 um spacing over up to 100 um gave 5.3 fF from S2DN to XP, 3.8 fF from
S2DP to XN and 6.3 fF from GA to D2A. The trunks of IN, GA, D2A, S2DP, S2DN and F now keep two slots
clear on either side over their height. IN fell from 24.0 to 22.9 fF, GA from 44.6 to 41.1, D2A from
45.5 to 42.6, S2DP from 25.2 to 21.6 and S2DN from 39.7 to 35.7.

**A flat resistor row overlapped its neighbour.** The row's height was taken from its tracks alone, so
the laid-flat RIN and RIN0 ran into the next tap row. The first DRC run found 3 Sal.e, 15 Cnt.f, 6 Cnt.j,
36 CntB.b2 and 14 CntB.d errors there and nothing else. Each row's height now includes its bars.

**A cut bar fell off the grid.** RX cut into three bars gives 22.633 um, off the 5 nm grid. The script
stops with a message for such a cut, and RX is drawn as two bars of 33.95 um.

**The wiring costs 14% of the bandwidth at setting 3.** The ``ac`` bench at tt gives 1,068 MHz on the
schematic with its wire loads, 894 MHz on the first extraction and 917 MHz on this one. To find the
nets that matter, copies of the extracted netlist with the capacitors of some nets removed were run
through ``ac`` at tt (not committed). Removing those of S2DP and S2DN gave 58 MHz back, D2A and D2B 19,
F and B0 17, IN 16 and T 10, while removing those of GA or of the peaking nodes cost 23 and 20 MHz.
With no wiring capacitance at all the stage reaches 1,125 MHz. The wiring of GA and of D2A/D2B also
raises the peaking at settings 1 and 2, from 0.37 to 0.80 dB at tt, as the regulation loop loses 4
degrees of margin. S2DP and S2DN were then brought closer: the loads and segments take their outputs
above, the peaking resistors are laid flat, and the two outputs' tracks are 2 um apart.

Capacitance on the stage's nets, summed over every extracted capacitor that touches the net, coupling
included:

=====  ==================  =============  =========
Net    Schematic estimate  First drawing  Extracted
=====  ==================  =============  =========
IN     15 fF               50 fF          23.1 fF
GA     6 fF                (not drawn)    40.0 fF
D2A    8 fF                73 fF          42.0 fF
D2B    (none)              69 fF          67.2 fF
S2DP   10 fF               31 fF          23.3 fF
S2DN   10 fF               41 fF          38.0 fF
F      8 fF                75 fF          60.9 fF
T      6 fF                133 fF         216.5 fF
=====  ==================  =============  =========

The first drawing was of the earlier netlist, with a smaller tail and no level shift. The larger part
of what remains on each net is the stripe coupling inside its devices: D2A to T (17.6 fF) in the pair,
GA to VSS and VDD inside MFA and MPFS, F to B0 (26.5 fF) in MN1B0 and S2DN to F (8.3 fF) in MN1B. T
is large by choice, since its 200 finger tail couples 146 fF to VDD.

The receiver with the extracted stage in place, from ``signoff sim signoff/pontia.toml BENCH --corner
C`` (``balance`` with ``--samples 0``), against the same benches on the schematic with its wire loads
at the commit before this drawing:

====================================  ======  ==========================  =========================
Figure                                Corner  Schematic                   Extracted
====================================  ======  ==========================  =========================
Transimpedance at 100 MHz, setting 3  tt      71.09 dBOhm                 71.07 dBOhm
Bandwidth, settings 0 to 3            tt      1515, 1180, 1168, 1068 MHz  1457, 1125, 1097, 917 MHz
Peaking, settings 0 to 3              tt      0.26, 0.37, 0.32, 0.28 dB   0.26, 0.80, 0.77, 0.29 dB
Gain range                            tt      20.54 dB                    20.54 dB
Bandwidth, settings 0 to 3            ss_hot  1303, 954, 949, 871 MHz     1241, 916, 897, 753 MHz
Peaking, settings 0 to 3              ss_hot  0.24, 0.14, 0.13, 0.26 dB   0.24, 0.43, 0.46, 0.21 dB
Input noise, 1 to 700 MHz             tt      209.9 nA                    209.1 nA
Input noise, 1 to 700 MHz             ss_hot  226.0 nA                    226.4 nA
Balance, gain and phase error         tt      0.11 dB, 3.1 deg            0.08 dB, 3.5 deg
Balance, gain and phase error         ss_hot  0.41 dB, 3.5 deg            0.45 dB, 4.0 deg
Regulation loop, least phase margin   tt      59.5 deg                    55.6 deg
Regulation loop, least phase margin   ss_hot  64.2 deg                    60.6 deg
DC loop and CMFB phase margins        tt      93.5, 88.2 deg              93.4, 88.2 deg
DC loop and CMFB phase margins        ss_hot  100.3, 88.9 deg             100.4, 88.9 deg
====================================  ======  ==========================  =========================

Every row of these benches is met with the extracted stage at tt and ss_hot. The ``ac`` bench at
ss_cold, run as a check, gives 821 MHz at setting 3 and 1.17 dB of peaking at setting 1 (949 MHz and
0.69 dB on the schematic). The other corners, the mismatch samples and the other benches have not been
run on the extracted stage.

**The op bench stopped on the extracted stage.** It read currents and saturation margins through the
schematic's instance names (``xmn1a``, ``xmp2a`` and others), which the flat extracted netlist does
not keep, so ngspice stopped with "no such device". The op bench now finds the stage's devices by their
terminals (see Benches).

Magic extracts each rppd body as a floating net of its own, which signoff ties off through 1e15 Ohm, so
the coupling of wires over a resistor body does not reach its ends.

**Shapes off the 5 nm grid.** The first DRC run of the first drawing found shapes off the 5 nm drawing
grid (rule 3.1), from centring vias and units by halving lengths in nm. Every shape and unit is snapped
to 5 nm.

**A script error ended KLayout with status 0.** KLayout ends a batch run quietly, with status 0, on
``SystemExit``, so a table error left no GDS and no message. The script writes its errors to stderr and
exits with status 1.

Benches
-------

**The op bench finds the input stage's devices by their terminals.** Magic's netlist of tia_input is
flat and gives every finger a new name (XMPT's 200 fingers become 200 numbered instances such as X0 and
X1), so the probes through schematic names stopped with "no such device" and the rows on the op figures
got no figure while the layout key was set. Net names survive extraction, and a device's drain, gate and
source nets are what LVS matches it by. ``pontia.op`` therefore takes each probed device's model and
terminals from the schematic, and probes every MOS instance of the tia_input it is handed that has the
same model, gate and pair of drain and source nets, either way round. A device's margin is the smallest
over its fingers and its current their sum. The kit's model reports ``ids``, ``|vds|`` and ``vdss``
alike for a finger written either way round (MN1A's two drawn fingers, one of each, read the same), so
the currents add without a sign. A device with no finger, or a finger whose margin is not printed as a
number, fails the bench with no figure. The schematic takes the same path, each device being a single
finger, and its 39 figures equal those of the deck that probed by name at tt, at ss_hot and in two
mismatch samples at ss_cold.

The op rows from ``signoff sim`` on the schematic and on the extracted stage, drawn from the layout
script at 41787f1, which does not yet match the schematic in XRIN, XMPR and XMPRB (``signoff extract``):

============================  =======  =============  =============
Figure                        Corner   Schematic      Extracted
============================  =======  =============  =============
Standing servo current        tt       8.73 uA        17.84 uA
Booster margin                tt       134.5 mV       142.7 mV
Booster gain at 100 MHz       tt       12.28          12.19
Standing servo current        ss_hot   11.32 uA       19.30 uA
Booster margin                ss_hot   59.1 mV        67.3 mV
Booster gain at 100 MHz       ss_hot   11.31          10.96
Servo reserve, two samples    ss_cold  37.5, 44.9 uA  38.5, 36.8 uA
============================  =======  =============  =============

The extracted stage draws a mismatch for each finger where the schematic draws one for each device,
so the samples differ between the two. The standing servo current is 9 uA higher on the extracted
stage at tt because the drawn IN sink XRIN is 23.6 um long against the schematic's 26.4 um. At 0.3 V
on IN it then draws about 7 uA more, and MN1A carries 1.8 uA less, which the servo makes up.

CI time
-------

CI's ``make test`` takes about half an hour on 8 cores, and the transient benches take most of it.
In the receive, compress, powerup, power, prbs, decoder and gain_step benches of the CI run of
1ed4092, whose benches are those of this change's parent, ngspice took one point for each largest
step (the point count is the span over that step). The largest step alone therefore set the cost and,
as the power-up bench shows below, the accuracy too. We made it coarser only where the figures stayed
within what the finer step resolved. Corners, samples, measures and the windows that the rows name
are unchanged. The power-up bench now stops at 110 us and takes its final values over 100 to 110 us
in place of 140 to 150 us, so a settle up to the row's 100 us still shows.

Each line is ``signoff sim`` of one bench at one corner, before and after, on this machine, except
the first run of receive at ff_hot, which is the CI run's (wall time). The runs before the change gave
the CI run's figures exactly. The CPU seconds are user time, with up to five simulations sharing the
machine, so a single figure scatters by about 20%.

========  ==============  =======  ==========  =========  ====================  ====================
Bench     Largest step    Corner   CPU before  CPU after  Figures before        Figures after
========  ==============  =======  ==========  =========  ====================  ====================
receive   10 ps to 50 ps  tt       377 s       85 s       6.3994, 7.1892 dB     6.3993, 7.1892 dB
receive   10 ps to 50 ps  ff_cold  318 s       106 s      6.5613, 7.3194 dB     6.5611, 7.3194 dB
receive   10 ps to 50 ps  ff_hot   497 s (CI)  91 s       6.0225, 7.2648 dB     6.0225, 7.2648 dB
compress  5 ps to 50 ps   tt       212 s       36 s       0.1487 dB             0.1488 dB
compress  5 ps to 50 ps   ss_cold  259 s       30 s       0.5851 dB             0.5852 dB
powerup   20 ns to 30 ns  tt       86 s        46 s       29.17 us, 0.0925 mV   29.17 us, 0.0925 mV
powerup   20 ns to 30 ns  ss_hot   90 s        44 s       33.34 us, 0.1686 mV   33.32 us, 0.1686 mV
powerup   20 ns to 30 ns  ff_hot   91 s        44 s       29.80 us, 0.2384 mV   29.83 us, 0.2377 mV
power     100 ps to 1 ns  tt       111 s       18 s       6.2024 mW             6.2024 mW
prbs      10 ps to 25 ps  tt       166 s       79 s       96.34%                96.20%
========  ==============  =======  ==========  =========  ====================  ====================

The receive figures are the smallest and largest step between settings, and the power-up figures the
settle time and the offset. The other corners of these three benches, run once after the change, give
the CI run's figures within 0.0002 dB and 0.02%. The 40 runs of ``powerup_mismatch`` (20 samples at
ff_hot and at ss_cold) took 1,973 s of CPU here after the change, against 4,255 s in the CI run, and
every sample's offset is within 0.007 mV of the CI run's (largest 5.4469 mV, at ff_hot sample 17, in
both). Scaled by each bench's ratio of after to before here (the power-up bench's for
``powerup_mismatch``), the six benches fall from 9,404 s of CPU in the CI run to about 3,500 s.

**The power-up bench's slow tail went wrong with a 100 ns step.** At ss_hot the settle time read
39.97 us against 33.34 us, because the error to the final values decayed too slowly from 30 us on
(3.4 mV at 45 us against 1.3 mV). With the end at 110 us the settle time read 33.33 us at 10 ns,
33.33 us at 20 ns, 33.32 us at 30 ns, 33.36 us at 40 ns and 33.90 us at 50 ns. We took 30 ns, which
also gave the 20 ns settle times within 0.1% at tt and ff_hot, where 40 ns moved ff_hot by 0.6%.

**Three of the new benches take a coarser step.** The CI run of 6ca8ae0 took 1,763 s for the receiver's
rows against about 1,250 s before the benches of light, gain steps, supply and input range were added,
because in_1db, servo_step and eye_g0_full brought about 3,000 s of simulation. Their largest steps went
from 100 to 200 ps (in_1db), 200 to 500 ns (servo_step, which has no tone) and 25 to 50 ps (eye_g0_full).
``signoff sim`` of the three at ss_cold after the change gave 105.69, 112.99 and 897.2 uA pp for
settings 1, 2 and 0 against 105.66, 112.93 and 898.1 in the CI run, an eye of 83.10% against 82.89%
and a servo step gap of 1.741 uA against 1.703 uA. Alone on the machine they took 142, 102 and 73 s of
simulation there.

**The decoder keeps its 5 ps step.** Its edges on 60 fF are 45 to 85 ps over corners, so a tenth of
the fastest is 4.5 ps. At tt a 10 ps or 20 ps largest step gave the same delay (524 ps) and an edge of
62 ps against 63 ps, in 44 s and 26 s against 74 s of simulation, but at 20 ps the simulator took
steps of up to 10.6 ps inside a 53 to 70 ps edge. The gain_step bench keeps its 2 ns step, which its
deck already explains.
