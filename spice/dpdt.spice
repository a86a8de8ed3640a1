.subckt dpdt a b a2 b2 cross vdd vss

* THROUGH PAIR
XMaa a gaa a2 vss sg13_lv_nmos w=186u l=0.13u ng=72   ; 3.5 ohm on at tt
XMbb b gbb b2 vss sg13_lv_nmos w=186u l=0.13u ng=72

* CROSS PAIR
XMab a gab b2 vss sg13_lv_nmos w=186u l=0.13u ng=72
XMba b gba a2 vss sg13_lv_nmos w=186u l=0.13u ng=72

* TOP-UP AND WIRING
XCa a vss cap_cmim w=2.89u l=2.89u   ; two of these top a switch node up to 300 fF
XCb b vss cap_cmim w=2.89u l=2.89u
XCa2 a2 vss cap_cmim w=2.89u l=2.89u
XCb2 b2 vss cap_cmim w=2.89u l=2.89u
Cwa a vss 3f   ; wire estimate
Cwb b vss 3f   ; wire estimate
Cwa2 a2 vss 3f   ; wire estimate
Cwb2 b2 vss 3f   ; wire estimate

* GATE RESISTORS
* Each gate has its own 5 kohm so the rails do not couple through a shared gate net.
XRaa thru gaa vss rppd w=0.5u l=9.5u b=0
XRbb thru gbb vss rppd w=0.5u l=9.5u b=0
XRab swap gab vss rppd w=0.5u l=9.5u b=0
XRba swap gba vss rppd w=0.5u l=9.5u b=0

* DRIVERS
XMtn thru cross vss vss sg13_lv_nmos w=1u l=0.13u
XMtp thru cross vdd vdd sg13_lv_pmos w=2u l=0.13u
XMxn swap thru vss vss sg13_lv_nmos w=1u l=0.13u
XMxp swap thru vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends dpdt
