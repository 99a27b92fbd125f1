* run at ss, 1.8 V, 125.0 C, res low, cap low
.option seed=3
.temp 125.0
.param vdd=1.8
.include cells.spice
vsup vdd 0 {vdd}
vp   sp  0 {vdd/2}
vn   sn  0 {vdd/2}
rp   sp  inp 50
rn   sn  inn 50
xbuf vdd 0 inp inn bufp bufn ppf8_buffers
.op
.control
run
let idd_ma = -1000 * i(vsup)
let bufp_v = v(bufp)
let bufn_v = v(bufn)
print idd_ma bufp_v bufn_v
.endc
.param vdd=1.8
.end
