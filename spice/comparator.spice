.subckt comparator sense_a sense_b drive_a drive_b clk_out in_sel out_sel en vdd vss

* CONTROL DECODE
XMENBP enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMENBN enb en vss vss sg13_lv_nmos w=1u l=0.13u
XMENP enbuf enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMENN enbuf enb vss vss sg13_lv_nmos w=1u l=0.13u
XMOSP osb out_sel vdd vdd sg13_lv_pmos w=1u l=0.13u
XMOSN osb out_sel vss vss sg13_lv_nmos w=0.5u l=0.13u
XMISP isb in_sel vdd vdd sg13_lv_pmos w=1u l=0.13u
XMISN isb in_sel vss vss sg13_lv_nmos w=0.5u l=0.13u

* sense select a = en and not out_sel
XMSAP1 sap1 enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMSAP2 sela out_sel sap1 vdd sg13_lv_pmos w=2u l=0.13u
XMSAN1 sela enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMSAN2 sela out_sel vss vss sg13_lv_nmos w=0.5u l=0.13u
XMSBP1 sbp1 enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMSBP2 selb osb sbp1 vdd sg13_lv_pmos w=2u l=0.13u
XMSBN1 selb enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMSBN2 selb osb vss vss sg13_lv_nmos w=0.5u l=0.13u

* drive select a = en and not in_sel
XMDAP1 dap1 enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMDAP2 driva in_sel dap1 vdd sg13_lv_pmos w=2u l=0.13u
XMDAN1 driva enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMDAN2 driva in_sel vss vss sg13_lv_nmos w=0.5u l=0.13u
XMDBP1 dbp1 enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMDBP2 drivb isb dbp1 vdd sg13_lv_pmos w=2u l=0.13u
XMDBN1 drivb enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMDBN2 drivb isb vss vss sg13_lv_nmos w=0.5u l=0.13u

* BIAS
* 100 uA from a resistor into an NMOS diode, mirrored to a PMOS diode
XMBEN nr enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XRB nr vbn vss rppd w=1u l=21u b=0
XMBN vbn vbn vss vss sg13_lv_nmos w=2u l=0.26u $ 100 uA unit
XMBOFF vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBL1 vbp vbn vss vss sg13_lv_nmos w=2u l=0.26u
XMBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 $ 100 uA unit
XMBPOFF vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* SENSE SELECT AND THRESHOLD
XMSA sense_a sela inp vss sg13_lv_nmos w=4u l=0.13u
XMSB sense_b selb inp vss sg13_lv_nmos w=4u l=0.13u
XMINOFF inp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF inp ref vss rppd w=1u l=77u b=0 $ 20 k, 8 ns with the reference cap
XCREF ref vss cap_cmim w=16u l=16u
* The threshold is kicked about 12 mV above the resting line at enable, so the
* first decision turns the drive on whatever the offset sign.
XCKICK ref enbuf cap_cmim w=1.6u l=1.6u
XMREFOFF ref enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* STAGE 1 PMOS PAIR FOLDED THROUGH NMOS MIRRORS
* The sense sits near 0 V, so the first pair is PMOS. Wide mirror diodes keep
* their Vgs near 0.55 V, which leaves the pair just in saturation.
XMT1 t1 vbp vdd vdd sg13_lv_pmos w=40u l=0.26u ng=20 $ 1 mA
XMP1 x1 ref t1 t1 sg13_lv_pmos w=16u l=0.13u ng=8
XMP2 x2 inp t1 t1 sg13_lv_pmos w=16u l=0.13u ng=8
XMD1 x1 x1 vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XMD2 x2 x2 vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XMM1 o1a x1 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 $ 0.5 mA
XMM2 o1b x2 vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XRL1A vdd o1a vss rppd w=2u l=4.4u b=0 $ 600 ohm
XRL1B vdd o1b vss rppd w=2u l=4.4u b=0

* STAGES 2 AND 3
XMT2 t2 vbn vss vss sg13_lv_nmos w=16u l=0.26u ng=8 $ 0.8 mA
XM2A o2a o1a t2 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2B o2b o1b t2 vss sg13_lv_nmos w=8u l=0.13u ng=4
XRL2A vdd o2a vss rppd w=2u l=4.4u b=0
XRL2B vdd o2b vss rppd w=2u l=4.4u b=0

XMT3 t3 vbn vss vss sg13_lv_nmos w=16u l=0.26u ng=8
XM3A o3a o2a t3 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM3B o3b o2b t3 vss sg13_lv_nmos w=8u l=0.13u ng=4
XRL3A vdd o3a vss rppd w=2u l=4.4u b=0
XRL3B vdd o3b vss rppd w=2u l=4.4u b=0

* STAGE 4 LIMITER
XMT4 t4 vbn vss vss sg13_lv_nmos w=8u l=0.26u ng=4 $ 0.4 mA
XM4A o4a o3a t4 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4B o4b o3b t4 vss sg13_lv_nmos w=4u l=0.13u ng=2
XRL4A vdd o4a vss rppd w=1u l=5.6u b=0 $ 1.5 k, swing 0.6 to 1.2 V
XRL4B vdd o4b vss rppd w=1u l=5.6u b=0

* CMOS CONVERSION
* PMOS-heavy inverters put the threshold near 0.9 V, the middle of the limiter swing
XMIAP pa o4a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMIAN pa o4a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIBP pb o4b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMIBN pb o4b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMXAP pa pb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ weak cross-coupled pair
XMXAN pa pb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMXBP pb pa vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMXBN pb pa vss vss sg13_lv_nmos w=0.3u l=0.13u
XMONP on pb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMONN on pb vss vss sg13_lv_nmos w=2u l=0.13u
XMONBP onb pa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMONBN onb pa vss vss sg13_lv_nmos w=2u l=0.13u

* DRIVE
XMGAP1 ga on vdd vdd sg13_lv_pmos w=4u l=0.13u
XMGAP2 ga driva vdd vdd sg13_lv_pmos w=4u l=0.13u
XMGAN1 ga on gan vss sg13_lv_nmos w=4u l=0.13u ng=2
XMGAN2 gan driva vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMGBP1 gb on vdd vdd sg13_lv_pmos w=4u l=0.13u
XMGBP2 gb drivb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMGBN1 gb on gbn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMGBN2 gbn drivb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMGDP1 gd onb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMGDP2 gd enbuf vdd vdd sg13_lv_pmos w=4u l=0.13u
XMGDN1 gd onb gdn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMGDN2 gdn enbuf vss vss sg13_lv_nmos w=4u l=0.13u ng=2

XMTD td vbp vdd vdd sg13_lv_pmos w=160u l=0.26u ng=80 $ 4 mA
XMDA drive_a ga td vdd sg13_lv_pmos w=24u l=0.13u ng=12
XMDB drive_b gb td vdd sg13_lv_pmos w=24u l=0.13u ng=12
XMDD vss gd td vdd sg13_lv_pmos w=24u l=0.13u ng=12 $ dump

* CLOCK OUTPUT
XMCKP clk_out on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMCKN clk_out on vss vss sg13_lv_nmos w=2u l=0.13u

* WIRE ESTIMATES
CWINP inp vss 3f
CWREF ref vss 2f
CWO1A o1a vss 3f
CWO1B o1b vss 3f
CWO2A o2a vss 3f
CWO2B o2b vss 3f
CWO3A o3a vss 3f
CWO3B o3b vss 3f
CWO4A o4a vss 2f
CWO4B o4b vss 2f
CWPA pa vss 2f
CWPB pb vss 2f
CWON on vss 3f
CWONB onb vss 3f
CWTD td vss 10f
.ends comparator
