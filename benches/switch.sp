Borlag switch cells: series Ron, node capacitance and calibration termination

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* SPDT SERIES RON, ARM A SELECTED
X1 c1 a1 b1 ta1 tb1 s1 k1 vdd 0 spdt
Rs1 s1 0 1k
Rk1 k1 0 1k
Vc1 c1 0 dc 0 ac 1
Va1 a1 0 dc 0

* SPDT NODE CAPACITANCE, ARM A SELECTED
X2 c2 a2 b2 ta2 tb2 s2 k2 vdd 0 spdt
Rs2 s2 0 1k
Rk2 k2 0 1k
Vc2 c2 0 dc 0 ac 1

* DPDT THROUGH RON
X3 a3 b3 p3 q3 x3 vdd 0 dpdt
Rx3 x3 0 1k
Va3 a3 0 dc 0 ac 1
Vp3 p3 0 dc 0
Rb3 b3 0 50
Rq3 q3 0 50

* DPDT NODE CAPACITANCE, THROUGH
X4 a4 b4 p4 q4 x4 vdd 0 dpdt
Rx4 x4 0 1k
Va4 a4 0 dc 0 ac 1
Rb4 b4 0 50
Rq4 q4 0 50

* CALIBRATION TERMINATION
X5 c5 a5 b5 ta5 tb5 s5 k5 vdd 0 spdt
Rs5 s5 0 1k
Rk5 k5 high 1k
Va5 a5 0 dc 0 ac 1
Rc5 c5 0 50

.control
set num_threads=1
ac dec 20 1e6 1e10
let w = 2 * pi * frequency
let ron1 = 1 / real(i(Va1))
let cnode2 = -imag(i(Vc2)) / w * 1e15
let ron3 = 1 / real(i(Vp3))
let cnode4 = -imag(i(Va4)) / w * 1e15
let rterm5 = -1 / real(i(Va5))
meas ac ron_spdt_ohm find ron1 at=1e7
meas ac ron_dpdt_ohm find ron3 at=1e7
* Node capacitance is read at 3 GHz. Below about 1 GHz the gates do not yet float and it reads
* up to 8% higher.
meas ac cnode_spdt_ff find cnode2 at=3e9
meas ac cnode_dpdt_ff find cnode4 at=3e9
meas ac rterm_cal_ohm find rterm5 at=1e7
.endc

.end
