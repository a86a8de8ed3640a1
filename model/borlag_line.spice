* MODEL CARDS

.model borlag_l borlag_inductor
.model borlag_c borlag_capacitor
.model borlag_sw borlag_switch
.model borlag_end borlag_termination

* RAILS
* Transitions are sized from the switch nodes at each end, L = Z0^2 (cp + 125 fF) / 2.

.subckt model_rail_thru p n vss cp=300f cn=300f
NL p n borlag_l l={1250*(cp+cn)}
.ends model_rail_thru

.subckt model_rail_12p5 p n vss cp=300f cn=300f csec=125f
NL1 p m1 borlag_l l={1250*(cp+125f)}
NL2 m1 m2 borlag_l l=312.5p
NL3 m2 n borlag_l l={1250*(cn+125f)}
NC1 m1 vss borlag_c c={csec}
NC2 m2 vss borlag_c c={csec}
.ends model_rail_12p5

.subckt model_rail_25 p n vss cp=300f cn=300f csec=125f
NL1 p m1 borlag_l l={1250*(cp+125f)}
NL2 m1 m2 borlag_l l=312.5p
NL3 m2 m3 borlag_l l=312.5p
NL4 m3 m4 borlag_l l=312.5p
NL5 m4 n borlag_l l={1250*(cn+125f)}
NC1 m1 vss borlag_c c={csec}
NC2 m2 vss borlag_c c={csec}
NC3 m3 vss borlag_c c={csec}
NC4 m4 vss borlag_c c={csec}
.ends model_rail_25

.subckt model_rail_50 p n vss cp=300f cn=300f csec=125f
NL1 p m1 borlag_l l={1250*(cp+125f)}
NL2 m1 m2 borlag_l l=312.5p
NL3 m2 m3 borlag_l l=312.5p
NL4 m3 m4 borlag_l l=312.5p
NL5 m4 m5 borlag_l l=312.5p
NL6 m5 m6 borlag_l l=312.5p
NL7 m6 m7 borlag_l l=312.5p
NL8 m7 m8 borlag_l l=312.5p
NL9 m8 n borlag_l l={1250*(cn+125f)}
NC1 m1 vss borlag_c c={csec}
NC2 m2 vss borlag_c c={csec}
NC3 m3 vss borlag_c c={csec}
NC4 m4 vss borlag_c c={csec}
NC5 m5 vss borlag_c c={csec}
NC6 m6 vss borlag_c c={csec}
NC7 m7 vss borlag_c c={csec}
NC8 m8 vss borlag_c c={csec}
.ends model_rail_50

.subckt model_rail_100 p n vss cp=300f cn=300f csec=125f
NL1 p m1 borlag_l l={1250*(cp+125f)}
NL2 m1 m2 borlag_l l=312.5p
NL3 m2 m3 borlag_l l=312.5p
NL4 m3 m4 borlag_l l=312.5p
NL5 m4 m5 borlag_l l=312.5p
NL6 m5 m6 borlag_l l=312.5p
NL7 m6 m7 borlag_l l=312.5p
NL8 m7 m8 borlag_l l=312.5p
NL9 m8 m9 borlag_l l=312.5p
NL10 m9 m10 borlag_l l=312.5p
NL11 m10 m11 borlag_l l=312.5p
NL12 m11 m12 borlag_l l=312.5p
NL13 m12 m13 borlag_l l=312.5p
NL14 m13 m14 borlag_l l=312.5p
NL15 m14 m15 borlag_l l=312.5p
NL16 m15 m16 borlag_l l=312.5p
NL17 m16 n borlag_l l={1250*(cn+125f)}
NC1 m1 vss borlag_c c={csec}
NC2 m2 vss borlag_c c={csec}
NC3 m3 vss borlag_c c={csec}
NC4 m4 vss borlag_c c={csec}
NC5 m5 vss borlag_c c={csec}
NC6 m6 vss borlag_c c={csec}
NC7 m7 vss borlag_c c={csec}
NC8 m8 vss borlag_c c={csec}
NC9 m9 vss borlag_c c={csec}
NC10 m10 vss borlag_c c={csec}
NC11 m11 vss borlag_c c={csec}
NC12 m12 vss borlag_c c={csec}
NC13 m13 vss borlag_c c={csec}
NC14 m14 vss borlag_c c={csec}
NC15 m15 vss borlag_c c={csec}
NC16 m16 vss borlag_c c={csec}
.ends model_rail_100
