.subckt tspc_div8 clk en div_clk vdd vss

* ENABLE AND CLOCK GATE
XMENBP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMENBN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMG1P1 ckn clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMG1P2 ckn en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMG1N1 ckn clk gn vss sg13_lv_nmos w=2u l=0.13u
XMG1N2 gn en vss vss sg13_lv_nmos w=2u l=0.13u
XMG2P ck0 ckn vdd vdd sg13_lv_pmos w=3u l=0.13u
XMG2N ck0 ckn vss vss sg13_lv_nmos w=1.5u l=0.13u

* DIVIDE BY 2, FIRST STAGE
* Each stage toggles on the rising edge of its clock, and its inverted output q
* feeds back as data. With en low the clock sits low, n1 is high, n2 is
* precharged and q is pulled low, so every node is held without a fight.
XM1P1 a1 q1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM1P2 n11 ck0 a1 vdd sg13_lv_pmos w=1.5u l=0.13u
XM1N1 n11 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1P3 n12 ck0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM1N2 n12 n11 b1 vss sg13_lv_nmos w=1u l=0.13u
XM1N3 b1 ck0 vss vss sg13_lv_nmos w=1u l=0.13u
XM1P4 q1 n12 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM1N4 q1 ck0 c1 vss sg13_lv_nmos w=1u l=0.13u
XM1N5 c1 n12 vss vss sg13_lv_nmos w=1u l=0.13u
XM1R q1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* SECOND STAGE
XM2P1 a2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2P2 n21 q1 a2 vdd sg13_lv_pmos w=1u l=0.13u
XM2N1 n21 q2 vss vss sg13_lv_nmos w=0.4u l=0.13u
XM2P3 n22 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2N2 n22 n21 b2 vss sg13_lv_nmos w=0.7u l=0.13u
XM2N3 b2 q1 vss vss sg13_lv_nmos w=0.7u l=0.13u
XM2P4 q2 n22 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2N4 q2 q1 c2 vss sg13_lv_nmos w=0.7u l=0.13u
XM2N5 c2 n22 vss vss sg13_lv_nmos w=0.7u l=0.13u
XM2R q2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* THIRD STAGE
XM3P1 a3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3P2 n31 q2 a3 vdd sg13_lv_pmos w=1u l=0.13u
XM3N1 n31 q3 vss vss sg13_lv_nmos w=0.4u l=0.13u
XM3P3 n32 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3N2 n32 n31 b3 vss sg13_lv_nmos w=0.7u l=0.13u
XM3N3 b3 q2 vss vss sg13_lv_nmos w=0.7u l=0.13u
XM3P4 q3 n32 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3N4 q3 q2 c3 vss sg13_lv_nmos w=0.7u l=0.13u
XM3N5 c3 n32 vss vss sg13_lv_nmos w=0.7u l=0.13u
XM3R q3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT BUFFER
XMO1P qb3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMO1N qb3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMO2P div_clk qb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMO2N div_clk qb3 vss vss sg13_lv_nmos w=2u l=0.13u

* WIRE ESTIMATES
CWCK0 ck0 vss 2f
CWQ1 q1 vss 2f
CWQ2 q2 vss 2f
CWQ3 q3 vss 2f
CWOUT div_clk vss 5f
.ends tspc_div8
