.subckt rail_thru p n vss cp=300f cn=300f
XL p n inductor l={1250*(cp+cn)}   ; Z0^2 (cp + cn) / 2
.ends rail_thru
