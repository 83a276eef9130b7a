pontia receiver AC response at each gain setting
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
.include benches/receiver.inc
.include benches/pins_static.inc
Ipd pd 0 dc 0 ac 1
.include benches/ac_sweep.inc
.end
