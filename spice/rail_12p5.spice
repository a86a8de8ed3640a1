.subckt rail_12p5 p n vss cp=300f cn=300f

* SECTIONS
XL1 p m1 inductor l={1250*(cp+125f)}   ; Z0^2 (cp + 125 fF) / 2
XL2 m1 m2 inductor l=312.5p
XL3 m2 n inductor l={1250*(cn+125f)}   ; Z0^2 (cn + 125 fF) / 2

* SECTION CAPACITORS
XC1 m1 vss cap_cmim w=9.076u l=9.076u   ; 125 fF
XC2 m2 vss cap_cmim w=9.076u l=9.076u

.ends rail_12p5
