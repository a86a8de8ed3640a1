* three fingers of one switch in both orientations, a driver and a wiring capacitor
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1.76p pd=6.54u as=0.93p ps=3.31u w=2.59u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1.76p pd=6.54u as=0.93p ps=3.31u w=2.59u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1.76p pd=6.54u as=0.93p ps=3.31u w=2.59u l=0.13u pre_layout=0
X3 g a vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 a vss 4.1e-16
.ends cell
