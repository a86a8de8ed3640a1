.subckt tspc_div8 clk en div_clk vdd vss

* ENABLE
XMENBP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMENBN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* CLOCK GATE
* One NAND gives ck0 = not (clk and en), so the first stage toggles on the
* falling edge of clk and ck0 sits high while disabled. It also keeps the first
* stage's 6 um of clock gates off the comparator's small clock inverter.
XMG1 ck0 clk vdd vdd sg13_lv_pmos w=4u l=0.13u
XMG2 ck0 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static hold only
XMG3 ck0 clk gn vss sg13_lv_nmos w=3u l=0.13u
XMG4 gn en vss vss sg13_lv_nmos w=6u l=0.13u  ; static gate, wide to hide the stack

* FIRST STAGE
* Each stage toggles on the rising edge of its clock and feeds its output back
* as data. While disabled ck0 is high, n11 is forced low and n12 high, so q1 is
* driven low and no node floats or fights.
XM1P1 a1 q1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM1P2 n11 ck0 a1 vdd sg13_lv_pmos w=1.5u l=0.13u
XM1N1 n11 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; weak, so a rising q1 cannot cut the n12 discharge short
XM1P3 n12 ck0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM1N2 n12 n11 b1 vss sg13_lv_nmos w=1.5u l=0.13u
XM1N3 b1 ck0 vss vss sg13_lv_nmos w=1.5u l=0.13u
XM1P4 q1 n12 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM1N4 q1 ck0 c1 vss sg13_lv_nmos w=1u l=0.13u
XM1N5 c1 n12 vss vss sg13_lv_nmos w=1u l=0.13u
XM1F n11 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XM1H n12 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* SECOND STAGE
XM2P1 a2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2P2 n21 q1 a2 vdd sg13_lv_pmos w=1u l=0.13u
XM2N1 n21 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XM2P3 n22 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2N2 n22 n21 b2 vss sg13_lv_nmos w=0.8u l=0.13u
XM2N3 b2 q1 vss vss sg13_lv_nmos w=0.8u l=0.13u
XM2P4 q2 n22 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2N4 q2 q1 c2 vss sg13_lv_nmos w=0.8u l=0.13u
XM2N5 c2 n22 vss vss sg13_lv_nmos w=0.8u l=0.13u
XM2R q2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* THIRD STAGE
XM3P1 a3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3P2 n31 q2 a3 vdd sg13_lv_pmos w=1u l=0.13u
XM3N1 n31 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u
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
XMO2P div_clk qb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; sequencer pin and wire
XMO2N div_clk qb3 vss vss sg13_lv_nmos w=2u l=0.13u

* WIRE ESTIMATES
CWCK0 ck0 vss 1f
CWQ1 q1 vss 1f
CWQ2 q2 vss 1f
CWQ3 q3 vss 1f
CWOUT div_clk vss 5f
.ends tspc_div8
