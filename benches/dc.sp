* ppf8 dc bench: quiescent supply current and output levels of the buffers
* Inputs at mid-supply through 50 Ohm, no signal

vsup vdd 0 {vdd}
vp   sp  0 {vdd/2}
vn   sn  0 {vdd/2}
rp   sp  inp 50
rn   sn  inn 50

xbuf vdd 0 inp inn bufp bufn ppf8_buffers
xfil bufp bufn out0 out1 out2 out3 out4 out5 out6 out7 0 ppf8_filter

cl0 out0 0 50f
cl1 out1 0 50f
cl2 out2 0 50f
cl3 out3 0 50f
cl4 out4 0 50f
cl5 out5 0 50f
cl6 out6 0 50f
cl7 out7 0 50f

.op

.control
run
let idd_ma = -1000 * i(vsup)
let bufp_v = v(bufp)
let bufn_v = v(bufn)
print idd_ma bufp_v bufn_v
.endc

.end
