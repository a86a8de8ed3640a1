.subckt ttd_line rf_in rf_out ta_in tb_in ta_out tb_out in_sel out_sel cal x1 x2 x3 vdd vss

* SWITCH NODES
* Capacitance of a conducting switch cell's node, from the extracted cells in the line at tt.
* Every inductor that meets a switch node is sized from it.
.param cspdt=528f
.param cdpdt=410f

* PORTS
XCpin rf_in vss cap_cmim w=6.402u l=6.402u   ; 62.5 fF, half a section at the line's end
XLin rf_in s0 inductor l={1250*(62.5f+cspdt)}   ; Z0^2 (62.5 fF + cspdt) / 2
XLout s5 rf_out inductor l={1250*(62.5f+cspdt)}
XCpout rf_out vss cap_cmim w=6.402u l=6.402u

* INPUT SWITCH
XSin s0 a1 b1 ta_in tb_in in_sel cal vdd vss spdt

* STAGE 1, 12.5 PS
XRa1 a1 e1 vss rail_12p5 cp=cspdt cn=cdpdt
XRb1 b1 f1 vss rail_thru cp=cspdt cn=cdpdt
XD1 e1 f1 a2 b2 x1 vdd vss dpdt

* STAGE 2, 25 PS
XRa2 a2 e2 vss rail_25 cp=cdpdt cn=cdpdt
XRb2 b2 f2 vss rail_thru cp=cdpdt cn=cdpdt
XD2 e2 f2 a3 b3 x2 vdd vss dpdt

* STAGE 3, 50 PS
XRa3 a3 e3 vss rail_50 cp=cdpdt cn=cdpdt
XRb3 b3 f3 vss rail_thru cp=cdpdt cn=cdpdt
XD3 e3 f3 a4 b4 x3 vdd vss dpdt

* STAGE 4, 100 PS
XRa4 a4 e4 vss rail_100 cp=cdpdt cn=cspdt
XRb4 b4 f4 vss rail_thru cp=cdpdt cn=cspdt
XSout s5 e4 f4 ta_out tb_out out_sel cal vdd vss spdt

.ends ttd_line
