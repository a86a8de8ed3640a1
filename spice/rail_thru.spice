.subckt rail_thru p n vss
XL p n inductor l=750p   ; Z0^2 (300 fF + 300 fF) / 2
.ends rail_thru
