pontia receiver AC response with a 2.5 pF photodiode
* SPDX-License-Identifier: Apache-2.0
.param cpd=2.5p
.include benches/receiver.inc
.include benches/pins_static.inc
Ipd pd 0 dc 0 ac 1
.include benches/ac_sweep.inc
.end
