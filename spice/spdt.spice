.subckt spdt c a b ta tb sel cal vdd vss

* SERIES ARMS
XMsa c ga_g a vss sg13_lv_nmos w=186u l=0.13u ng=72   ; 3.5 ohm on at tt
XMsb c gb_g b vss sg13_lv_nmos w=186u l=0.13u ng=72

* ARM SHUNTS AND TERMINATIONS
XMta a sa_g ta vss sg13_lv_nmos w=80u l=0.13u ng=32   ; 8 ohm on, small against rppd
XMtb b sb_g tb vss sg13_lv_nmos w=80u l=0.13u ng=32
XRta ta vss vss rppd w=20u l=3.0u b=0   ; shunt Ron plus rppd is 50 ohm at tt
XRtb tb vss vss rppd w=20u l=3.0u b=0

* COMMON-NODE CALIBRATION SHUNT
XMc c gc_g vss vss sg13_lv_nmos w=40u l=0.13u ng=16   ; 16 ohm is enough to hold the port down

* GATE RESISTORS
* Every RF gate sees its driver through 5 kohm, so it floats above 100 MHz and the
* swing across gate oxide stays small at high input power.
XRga ga ga_g vss rppd w=0.5u l=9.5u b=0
XRgb gb gb_g vss rppd w=0.5u l=9.5u b=0
XRsa sa sa_g vss rppd w=0.5u l=9.5u b=0
XRsb sb sb_g vss rppd w=0.5u l=9.5u b=0
XRgc gc gc_g vss rppd w=0.5u l=9.5u b=0

* DRIVERS
* The series gates take nor(sel, cal) and nor(sel_n, cal). Each arm shunt gets the
* complement of its series gate, and the common shunt follows cal.
XMinvn sel_n sel vss vss sg13_lv_nmos w=1u l=0.13u
XMinvp sel_n sel vdd vdd sg13_lv_pmos w=2u l=0.13u

XMna1 ga sel vss vss sg13_lv_nmos w=1u l=0.13u
XMna2 ga cal vss vss sg13_lv_nmos w=1u l=0.13u
XMpa1 pa sel vdd vdd sg13_lv_pmos w=4u l=0.13u
XMpa2 ga cal pa vdd sg13_lv_pmos w=4u l=0.13u

XMnb1 gb sel_n vss vss sg13_lv_nmos w=1u l=0.13u
XMnb2 gb cal vss vss sg13_lv_nmos w=1u l=0.13u
XMpb1 pb sel_n vdd vdd sg13_lv_pmos w=4u l=0.13u
XMpb2 gb cal pb vdd sg13_lv_pmos w=4u l=0.13u

XMsan sa ga vss vss sg13_lv_nmos w=1u l=0.13u
XMsap sa ga vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsbn sb gb vss vss sg13_lv_nmos w=1u l=0.13u
XMsbp sb gb vdd vdd sg13_lv_pmos w=2u l=0.13u

XMcin cal_n cal vss vss sg13_lv_nmos w=1u l=0.13u
XMcip cal_n cal vdd vdd sg13_lv_pmos w=2u l=0.13u
XMcon gc cal_n vss vss sg13_lv_nmos w=1u l=0.13u
XMcop gc cal_n vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends spdt
