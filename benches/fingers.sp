Borlag 72-finger switch device as Magic's fingers, as m copies and as one ng instance

Vdd vdd 0 {vdd}

* MAGIC'S FORM
* One-finger devices in alternating orientation, as the extraction writes the switch rows.
.subckt finger_pair d g s
X1 d g s 0 sg13_lv_nmos w=2.59u l=0.13u as=0.9324p ad=0.9324p ps=3.31u pd=3.31u pre_layout=0
X2 s g d 0 sg13_lv_nmos w=2.59u l=0.13u as=0.9324p ad=0.9324p ps=3.31u pd=3.31u pre_layout=0
.ends finger_pair

.subckt finger_row d g s
X1 d g s finger_pair
X2 d g s finger_pair
X3 d g s finger_pair
X4 d g s finger_pair
X5 d g s finger_pair
X6 d g s finger_pair
.ends finger_row

.subckt fingers d g s
X1 d g s finger_row
X2 d g s finger_row
X3 d g s finger_row
X4 d g s finger_row
X5 d g s finger_row
X6 d g s finger_row
.ends fingers

* MERGED FORMS
.subckt copies d g s
X1 d g s 0 sg13_lv_nmos w=2.59u l=0.13u as=0.9324p ad=0.9324p ps=3.31u pd=3.31u pre_layout=0 m=72
.ends copies

.subckt multi_finger d g s
X1 d g s 0 sg13_lv_nmos w=186.48u l=0.13u ng=72 as=67.1328p ad=67.1328p ps=238.32u pd=238.32u pre_layout=0
.ends multi_finger

* Without pre_layout, as the earlier merge wrote it.
.subckt multi_finger_default d g s
X1 d g s 0 sg13_lv_nmos w=186.48u l=0.13u ng=72 as=67.1328p ad=67.1328p ps=238.32u pd=238.32u
.ends multi_finger_default

* FIXTURES
* Each form is placed twice, gate high for Ron and gate low for the gate-drain capacitance, with
* every terminal held by a source and the drain driven.
Xf_on df_on vdd sf_on fingers
Vdf_on df_on 0 dc 0 ac 1
Vsf_on sf_on 0 dc 0
Xf_off df_off gf_off sf_off fingers
Vdf_off df_off 0 dc 0 ac 1
Vgf_off gf_off 0 dc 0
Vsf_off sf_off 0 dc 0

Xc_on dc_on vdd sc_on copies
Vdc_on dc_on 0 dc 0 ac 1
Vsc_on sc_on 0 dc 0
Xc_off dc_off gc_off sc_off copies
Vdc_off dc_off 0 dc 0 ac 1
Vgc_off gc_off 0 dc 0
Vsc_off sc_off 0 dc 0

Xn_on dn_on vdd sn_on multi_finger
Vdn_on dn_on 0 dc 0 ac 1
Vsn_on sn_on 0 dc 0
Xn_off dn_off gn_off sn_off multi_finger
Vdn_off dn_off 0 dc 0 ac 1
Vgn_off gn_off 0 dc 0
Vsn_off sn_off 0 dc 0

Xp_off dp_off gp_off sp_off multi_finger_default
Vdp_off dp_off 0 dc 0 ac 1
Vgp_off gp_off 0 dc 0
Vsp_off sp_off 0 dc 0

.control
set num_threads=1
ac lin 3 1e7 3e9
let w = 2 * pi * frequency
let ron_f = 1 / real(i(Vsf_on))
let ron_c = 1 / real(i(Vsc_on))
let ron_n = 1 / real(i(Vsn_on))
let cgd_f = abs(imag(i(Vgf_off))) / w * 1e15
let cgd_c = abs(imag(i(Vgc_off))) / w * 1e15
let cgd_n = abs(imag(i(Vgn_off))) / w * 1e15
let cgd_p = abs(imag(i(Vgp_off))) / w * 1e15
meas ac ron_fingers_ohm find ron_f at=1e7
meas ac ron_copies_ohm find ron_c at=1e7
meas ac ron_ng_ohm find ron_n at=1e7
meas ac cgd_fingers_ff find cgd_f at=3e9
meas ac cgd_copies_ff find cgd_c at=3e9
meas ac cgd_ng_ff find cgd_n at=3e9
meas ac cgd_ng_default_ff find cgd_p at=3e9
.endc

.end
