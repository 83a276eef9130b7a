pontia receiver AC response at each gain setting, with 0.25 mA of mean photocurrent
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
.include benches/receiver.inc
.include benches/pins_static.inc
Ipd pd 0 dc 0.25m ac 1
.include benches/ac_sweep.inc
.end
