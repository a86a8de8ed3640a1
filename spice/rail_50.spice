.subckt rail_50 p n vss cp=300f cn=300f

* SECTIONS
XL1 p m1 inductor l={1250*(cp+125f)}   ; Z0^2 (cp + 125 fF) / 2
XL2 m1 m2 inductor l=312.5p
XL3 m2 m3 inductor l=312.5p
XL4 m3 m4 inductor l=312.5p
XL5 m4 m5 inductor l=312.5p
XL6 m5 m6 inductor l=312.5p
XL7 m6 m7 inductor l=312.5p
XL8 m7 m8 inductor l=312.5p
XL9 m8 n inductor l={1250*(cn+125f)}   ; Z0^2 (cn + 125 fF) / 2

* SECTION CAPACITORS
XC1 m1 vss cap_cmim w=9.076u l=9.076u   ; 125 fF
XC2 m2 vss cap_cmim w=9.076u l=9.076u
XC3 m3 vss cap_cmim w=9.076u l=9.076u
XC4 m4 vss cap_cmim w=9.076u l=9.076u
XC5 m5 vss cap_cmim w=9.076u l=9.076u
XC6 m6 vss cap_cmim w=9.076u l=9.076u
XC7 m7 vss cap_cmim w=9.076u l=9.076u
XC8 m8 vss cap_cmim w=9.076u l=9.076u

.ends rail_50
