.subckt dpdt a b a2 b2 cross vdd vss

* THROUGH PAIR
XMaa a gaa a2 vss sg13_lv_nmos w=186u l=0.13u ng=72   ; 3.5 ohm on at tt
XMbb b gbb b2 vss sg13_lv_nmos w=186u l=0.13u ng=72

* CROSS PAIR
XMab a gab b2 vss sg13_lv_nmos w=186u l=0.13u ng=72
XMba b gba a2 vss sg13_lv_nmos w=186u l=0.13u ng=72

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
