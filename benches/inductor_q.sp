Borlag inductor model Q at 0.5 and 6 GHz

X1 p 0 inductor l=312.5p
Vtest p 0 dc 0 ac 1

.control
set num_threads=1
ac lin 12 0.5e9 6e9
let z = -1 / i(Vtest)
let q = imag(z) / real(z)
meas ac q_0p5ghz find q at=0.5e9
meas ac q_6ghz find q at=6e9
.endc

.end
