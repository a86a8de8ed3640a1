.subckt comparator sense_a sense_b drive_a drive_b clk_out in_sel out_sel en vdd vss

* ENABLE AND SELECT
XMenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMenp enbuf enb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMenn enbuf enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMosp osb out_sel vdd vdd sg13_lv_pmos w=1u l=0.13u
XMosn osb out_sel vss vss sg13_lv_nmos w=0.5u l=0.13u
XMisp isb in_sel vdd vdd sg13_lv_pmos w=1u l=0.13u
XMisn isb in_sel vss vss sg13_lv_nmos w=0.5u l=0.13u

* START WINDOW
XRdel enbuf en_rc vss rppd w=0.5u l=200u b=0   ; 100 kohm into 150 fF, 11 ns to the inverter threshold
XCdel en_rc vss cap_cmim w=10u l=10u
XMdl1p en_rcb en_rc vdd vdd sg13_lv_pmos w=1u l=0.13u
XMdl1n en_rcb en_rc vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdl2p en_late en_rcb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMdl2n en_late en_rcb vss vss sg13_lv_nmos w=0.5u l=0.13u

* sense a = en and not out_sel
XMsap1 sap enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsap2 sela out_sel sap vdd sg13_lv_pmos w=2u l=0.13u
XMsan1 sela enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsan2 sela out_sel vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsbp1 sbp enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsbp2 selb osb sbp vdd sg13_lv_pmos w=2u l=0.13u
XMsbn1 selb enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsbn2 selb osb vss vss sg13_lv_nmos w=0.5u l=0.13u

* drive a = en and not in_sel
XMdap1 dap enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdap2 driva in_sel dap vdd sg13_lv_pmos w=2u l=0.13u
XMdan1 driva enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdan2 driva in_sel vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdbp1 dbp enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdbp2 drivb isb dbp vdd sg13_lv_pmos w=2u l=0.13u
XMdbn1 drivb enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdbn2 drivb isb vss vss sg13_lv_nmos w=0.5u l=0.13u

* BIAS
XMbias_en nr enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XRbias nr vbn vss rppd w=1u l=23u b=0   ; 100 uA into the diode at tt
XMbias_n vbn vbn vss vss sg13_lv_nmos w=4u l=0.26u   ; 100 uA unit
XMbias_noff vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbias_l vbp vbn vss vss sg13_lv_nmos w=4u l=0.26u
XMbias_p vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2   ; 100 uA unit
XMbias_poff vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* gate bias of the first pair, cut off with en low so the precharge draws nothing
XMgb_src vgb vbp vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2
XMgb_dio vgb vgb vgbr vss sg13_lv_nmos w=2u l=0.13u
XRgb vgbr vgbs vss rppd w=1u l=11u b=0
XMgb_en vgbs enbuf vss vss sg13_lv_nmos w=4u l=0.13u

* SENSE SELECT AND THRESHOLD
XMsense_a sense_a sela inp vss sg13_lv_nmos w=20u l=0.13u ng=8
XMsense_b sense_b selb inp vss sg13_lv_nmos w=20u l=0.13u ng=8
XMinp_off inp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* The first pair is AC coupled, so its threshold is the input mean. The 36 kohm and 0.86 pF
* (32 ns) keep the coupling phase from moving the delay between 2 and 4 GHz by more than 0.15 ps.
XCc1 inp g1 cap_cmim w=24u l=24u
XCc2 vss g2 cap_cmim w=24u l=24u
XRb1 g1 vgb vss rppd w=0.5u l=70u b=0
XRb2 g2 vgb vss rppd w=0.5u l=70u b=0
* Both gates are held at vdd while disabled. For about 11 ns after enable they also see the
* bias through 6 kohm, so the threshold follows the input mean within a few ns while the loop
* starts and the drive's mean settles, and then only through the 32 ns coupling. At enable g2
* is kicked about 12 mV up, so the first decision turns the drive on whatever the offset sign,
* and the kick has gone with the fast coupling before the window closes.
XMpre1 g1 en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpre2 g2 en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMfs1 g1 en_late gf1 vdd sg13_lv_pmos w=1u l=0.13u
XMfs2 g2 en_late gf2 vdd sg13_lv_pmos w=1u l=0.13u
XRfs1 gf1 vgb vss rppd w=0.5u l=10u b=0   ; 6 kohm, 5 ns with the coupling
XRfs2 gf2 vgb vss rppd w=0.5u l=10u b=0
XCkick g2 enbuf cap_cmim w=2.4u l=2.4u
XCkick_dummy g1 vss cap_cmim w=2.4u l=2.4u

* STAGE 1
XMt1 t1 vbn vss vss sg13_lv_nmos w=32u l=0.26u ng=8   ; 0.8 mA
XM1a o1a g1 t1 vss sg13_lv_nmos w=48u l=0.13u ng=24   ; three times wider for a lower offset
XM1b o1b g2 t1 vss sg13_lv_nmos w=48u l=0.13u ng=24
XRl1a vdd o1a vss rppd w=2u l=5.6u b=0
XRl1b vdd o1b vss rppd w=2u l=5.6u b=0

* STAGES 2 TO 4
XMt2 t2 vbn vss vss sg13_lv_nmos w=24u l=0.26u ng=6
XM2a o2a o1a t2 vss sg13_lv_nmos w=16u l=0.13u ng=8
XM2b o2b o1b t2 vss sg13_lv_nmos w=16u l=0.13u ng=8
XRl2a vdd o2a vss rppd w=2u l=9u b=0
XRl2b vdd o2b vss rppd w=2u l=9u b=0

XMt3 t3 vbn vss vss sg13_lv_nmos w=24u l=0.26u ng=6
XM3a o3a o2a t3 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM3b o3b o2b t3 vss sg13_lv_nmos w=8u l=0.13u ng=4
XRl3a vdd o3a vss rppd w=2u l=9u b=0
XRl3b vdd o3b vss rppd w=2u l=9u b=0

XMt4 t4 vbn vss vss sg13_lv_nmos w=24u l=0.26u ng=6
XM4a o4a o3a t4 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM4b o4b o3b t4 vss sg13_lv_nmos w=8u l=0.13u ng=4
XRl4a vdd o4a vss rppd w=2u l=9u b=0
XRl4b vdd o4b vss rppd w=2u l=9u b=0

* Cross-coupled caps equal to the pair's gate-drain overlap cancel its Miller load on the
* stage before.
XCn2a o2b o1a cap_cmim w=1.9u l=1.9u
XCn2b o2a o1b cap_cmim w=1.9u l=1.9u
XCn3a o3b o2a cap_cmim w=1.9u l=1.9u
XCn3b o3a o2b cap_cmim w=1.9u l=1.9u
XCn4a o4b o3a cap_cmim w=1.9u l=1.9u
XCn4b o4a o3b cap_cmim w=1.9u l=1.9u

* CMOS CONVERSION
* One mirror-loaded pair feeds the drive, the dump and clk_out alike. A second pair for the
* dump had its own offset, and with a lopsided limiter swing it stopped switching while the
* drive still did, which starved the steering source and killed the loop.
XMt5 t5 vbn vss vss sg13_lv_nmos w=12u l=0.26u ng=3   ; 0.3 mA
XM5a xda o4a t5 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM5b xa o4b t5 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM5da xda xda vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM5ma xa xda vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

XMia_p pa xa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMia_n pa xa vss vss sg13_lv_nmos w=2u l=0.13u
XMib_p pb pa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMib_n pb pa vss vss sg13_lv_nmos w=2u l=0.13u

* DRIVE
XMgap1 ga pa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMgap2 ga driva vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMgan1 ga pa gan vss sg13_lv_nmos w=6u l=0.13u ng=2
XMgan2 gan driva vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMgbp1 gb pa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMgbp2 gb drivb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMgbn1 gb pa gbn vss sg13_lv_nmos w=6u l=0.13u ng=2
XMgbn2 gbn drivb vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMgdp1 gd pb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMgdp2 gd enbuf vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMgdn1 gd pb gdn vss sg13_lv_nmos w=6u l=0.13u ng=2
XMgdn2 gdn enbuf vss vss sg13_lv_nmos w=6u l=0.13u ng=2

XMtd td vbp vdd vdd sg13_lv_pmos w=320u l=0.26u ng=80   ; 4 mA
XMda drive_a ga td vdd sg13_lv_pmos w=64u l=0.13u ng=16
XMdb drive_b gb td vdd sg13_lv_pmos w=64u l=0.13u ng=16
XMdd vss gd td vdd sg13_lv_pmos w=64u l=0.13u ng=16   ; dump

* DUTY FEEDBACK
* The mean of the output is fed back to the coupled gates, 940 kohm against the 36 kohm
* bias path (4%), so a threshold that sits off the middle of the sense swing is pulled back
* within the coupling's time constant and a stopped loop restarts whatever its offset.
* Without it, mismatch samples of +10 mV at ss_hot slowed over 150 ns and stopped. fa
* follows pa and fb follows pb while enabled, and both rest at vdd with the gates, so the
* path draws nothing while disabled. The 0.2 pF midpoint keeps the loop-rate ripple off
* the gates, where it moved the delay with the period. Twice this feedback moved the delay
* between the bit-3 and reference periods by 0.56 ps at tt. The resistors are rppd because
* with rhigh the operating point found the midpoint singular in some mismatch samples.
XMfa_p1 fa pb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMfa_p2 fa enbuf vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMfa_n1 fa pb fan vss sg13_lv_nmos w=0.5u l=0.13u
XMfa_n2 fan enbuf vss vss sg13_lv_nmos w=0.5u l=0.13u
XMfb_p1 fb pa vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMfb_p2 fb enbuf vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMfb_n1 fb pa fbn vss sg13_lv_nmos w=0.5u l=0.13u
XMfb_n2 fbn enbuf vss vss sg13_lv_nmos w=0.5u l=0.13u
XRfa1 fa mfa vss rppd w=0.5u l=830u b=0
XRfa2 mfa g1 vss rppd w=0.5u l=830u b=0
XCfa mfa vss cap_cmim w=11.5u l=11.5u
XRfb1 fb mfb vss rppd w=0.5u l=830u b=0
XRfb2 mfb g2 vss rppd w=0.5u l=830u b=0
XCfb mfb vss cap_cmim w=11.5u l=11.5u

* CLOCK OUTPUT
XMck_p clk_out pb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMck_n clk_out pb vss vss sg13_lv_nmos w=2u l=0.13u

* WIRE ESTIMATES
Cw_inp inp vss 5f
Cw_o1a o1a vss 3f
Cw_o1b o1b vss 3f
Cw_o2a o2a vss 3f
Cw_o2b o2b vss 3f
Cw_o3a o3a vss 3f
Cw_o3b o3b vss 3f
Cw_o4a o4a vss 3f
Cw_o4b o4b vss 3f
Cw_xa xa vss 2f
Cw_pa pa vss 3f
Cw_pb pb vss 3f
Cw_ga ga vss 5f
Cw_gb gb vss 5f
Cw_gd gd vss 5f
Cw_td td vss 10f
.ends comparator
