pontia 1 dB input point of each setting, 100 MHz tone on its mean
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p full=60u
.include benches/receiver.inc
.include benches/pins_static.inc

* PHOTOCURRENT
* The tone's peak-to-peak size steps up every 40 ns, at a zero crossing of the tone: a reference at a
* sixteenth of the setting's limit, then ten sizes 2 dB apart from a quarter of the limit to twice it.
* The mean stays at the largest size's half, so the operating point already carries it and the servo
* never moves.
.param step=40n
Vsize size 0 pwl(0 {full/16} {step} {full/16}
+ {step+1p} {full*0.2500} {2*step} {full*0.2500}
+ {2*step+1p} {full*0.3150} {3*step} {full*0.3150}
+ {3*step+1p} {full*0.3969} {4*step} {full*0.3969}
+ {4*step+1p} {full*0.5000} {5*step} {full*0.5000}
+ {5*step+1p} {full*0.6300} {6*step} {full*0.6300}
+ {6*step+1p} {full*0.7937} {7*step} {full*0.7937}
+ {7*step+1p} {full*1.0000} {8*step} {full*1.0000}
+ {8*step+1p} {full*1.2599} {9*step} {full*1.2599}
+ {9*step+1p} {full*1.5874} {10*step} {full*1.5874}
+ {10*step+1p} {full*2.0000} {11*step} {full*2.0000})
Vmean mean 0 {full}
Bpd pd 0 i=v(mean) + 0.5*v(size)*sin(2*pi*100e6*time)

.control
set num_threads=1
option method=gear reltol=1e-4

* SETTINGS 0 TO 3
* Gray code and each setting's limit in A peak to peak
compose code1 values 0 0 1 1
compose code0 values 0 1 1 0
compose limits values 500e-6 250e-6 120e-6 60e-6
let setting = 0
while setting < 4
  let level = code1[setting]
  alterparam g1 = $&level
  let level = code0[setting]
  alterparam g0 = $&level
  let level = limits[setting]
  alterparam full = $&level
  reset
  save outp outn size

  * A step of at most 200 ps puts 50 points on a period of the tone.
  tran 200p 440n
  let diff = v(outp) - v(outn)
  let drive = v(size)
  wrdata in_1db_g$&setting diff drive
  let setting = setting + 1
end
.endc
.end
