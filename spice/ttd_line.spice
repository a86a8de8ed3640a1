.subckt ttd_line rf_in rf_out ta_in tb_in ta_out tb_out in_sel out_sel cal x1 x2 x3 vdd vss wires=0

* SWITCH NODES
* Capacitance of a conducting switch cell's node, from the extracted cells in the line at tt.
* Every inductor that meets a switch node is sized from it.
.param cspdt=528f
.param cdpdt=410f

* WIRE ESTIMATES OF THE SCHEMATIC CELLS
* wires=1 is for a line built from the schematic SPDT and DPDT, which lack the drawn cells'
* wiring and drawn diffusions. Each RF net of such a cell then carries half the difference
* between the conducting node of the drawn cell (cspdt, cdpdt) and that of its schematic at tt,
* 239.1 fF (SPDT) and 268.2 fF (DPDT) in the cells' own ron benches. The drawn cells carry their
* own, so a line of extracted cells keeps wires=0. They sit here, outside the cells, where
* LVS of the cells does not see them.
.param cwspdt={wires*(cspdt-239.1f)/2}   ; 144 fF with wires=1
.param cwdpdt={wires*(cdpdt-268.2f)/2}   ; 71 fF with wires=1

* PORTS
XCpin rf_in vss cap_cmim w=6.402u l=6.402u   ; 62.5 fF, half a section at the line's end
XLin rf_in s0 inductor l={1250*(62.5f+cspdt)}   ; Z0^2 (62.5 fF + cspdt) / 2
XLout s5 rf_out inductor l={1250*(62.5f+cspdt)}
XCpout rf_out vss cap_cmim w=6.402u l=6.402u

* INPUT SWITCH
XSin s0 a1 b1 ta_in tb_in in_sel cal vdd vss spdt
Cw_s0 s0 vss {cwspdt}
Cw_a1 a1 vss {cwspdt}
Cw_b1 b1 vss {cwspdt}

* STAGE 1, 12.5 PS
XRa1 a1 e1 vss rail_12p5 cp=cspdt cn=cdpdt
XRb1 b1 f1 vss rail_thru cp=cspdt cn=cdpdt
XD1 e1 f1 a2 b2 x1 vdd vss dpdt
Cw_e1 e1 vss {cwdpdt}
Cw_f1 f1 vss {cwdpdt}
Cw_a2 a2 vss {cwdpdt}
Cw_b2 b2 vss {cwdpdt}

* STAGE 2, 25 PS
XRa2 a2 e2 vss rail_25 cp=cdpdt cn=cdpdt
XRb2 b2 f2 vss rail_thru cp=cdpdt cn=cdpdt
XD2 e2 f2 a3 b3 x2 vdd vss dpdt
Cw_e2 e2 vss {cwdpdt}
Cw_f2 f2 vss {cwdpdt}
Cw_a3 a3 vss {cwdpdt}
Cw_b3 b3 vss {cwdpdt}

* STAGE 3, 50 PS
XRa3 a3 e3 vss rail_50 cp=cdpdt cn=cdpdt
XRb3 b3 f3 vss rail_thru cp=cdpdt cn=cdpdt
XD3 e3 f3 a4 b4 x3 vdd vss dpdt
Cw_e3 e3 vss {cwdpdt}
Cw_f3 f3 vss {cwdpdt}
Cw_a4 a4 vss {cwdpdt}
Cw_b4 b4 vss {cwdpdt}

* STAGE 4, 100 PS
XRa4 a4 e4 vss rail_100 cp=cdpdt cn=cspdt
XRb4 b4 f4 vss rail_thru cp=cdpdt cn=cspdt
XSout s5 e4 f4 ta_out tb_out out_sel cal vdd vss spdt
Cw_s5 s5 vss {cwspdt}
Cw_e4 e4 vss {cwspdt}
Cw_f4 f4 vss {cwspdt}

.ends ttd_line
