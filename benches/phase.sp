* ppf8 phase bench: eight output phasors at one IF tone
* Ideal differential drive through 50 Ohm, 50 fF on every output
* The tone fif and the supply vdd are parameters that the sign-off run supplies.
* The drive sits at mid-supply, where the buffers hold their outputs.

vp  sp 0 dc {vdd/2} ac 0.5 0
vn  sn 0 dc {vdd/2} ac 0.5 180
rp  sp vp 50
rn  sn vn 50

xdut vp vn out0 out1 out2 out3 out4 out5 out6 out7 0 ppf8_filter

cl0 out0 0 50f
cl1 out1 0 50f
cl2 out2 0 50f
cl3 out3 0 50f
cl4 out4 0 50f
cl5 out5 0 50f
cl6 out6 0 50f
cl7 out7 0 50f

.ac lin 1 {fif} {fif}

.control
run
let re0 = real(v(out0))
let im0 = imag(v(out0))
let re1 = real(v(out1))
let im1 = imag(v(out1))
let re2 = real(v(out2))
let im2 = imag(v(out2))
let re3 = real(v(out3))
let im3 = imag(v(out3))
let re4 = real(v(out4))
let im4 = imag(v(out4))
let re5 = real(v(out5))
let im5 = imag(v(out5))
let re6 = real(v(out6))
let im6 = imag(v(out6))
let re7 = real(v(out7))
let im7 = imag(v(out7))
print re0 im0 re1 im1 re2 im2 re3 im3 re4 im4 re5 im5 re6 im6 re7 im7
.endc

.end
