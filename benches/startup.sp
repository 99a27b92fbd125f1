* ppf8 startup bench: supply ramp, bias and servo settling, common-mode step
* The supply ramps from 0 to vdd in 10 us and both inputs ramp to mid-supply
* with it. At 150 us, once bias and servos have settled, source vcm lifts both
* inputs by 50 mV and each buffer's servo pulls its output back to mid-supply.
* The 100 ns step limit resolves servo time constants of 2 us and more.

vsup vdd 0  pwl(0 0 10u {vdd})
vcm  cm  0  pwl(0 0 150u 0 150.01u 50m)
vp   sp  cm pwl(0 0 10u {vdd/2})
vn   sn  cm pwl(0 0 10u {vdd/2})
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

.tran 10n 220u 0 100n

.control
run
set wr_singlescale
set wr_vecnames
let outp   = v(bufp)
let outn   = v(bufn)
let bias   = v(xbuf.vbp)
let supply = v(vdd)
let step   = v(cm)
wrdata startup.dat outp outn bias supply step
.endc

.end
