* ppf8 startup bench: operating point, supply ramps from a dead supply, common-mode steps
* The operating point at full supply is the reference of every ramp. Each of
* the three transients then starts from a dead supply, ramps vdd in 100 ns,
* 10 us or 1 ms with both inputs following to mid-supply, and lifts both
* inputs by 50 mV 50 us after the ramp ends. The run ends 30 us later.
* In op every source takes its dc value, while the transient starts from the
* pwl value at time 0.
* alterparam takes effect only at the reset after it, so every run is
* preceded by both.
* The 100 ns step limit keeps the settling figures within 0.01 us of a run
* at 20 ns, in a quarter of its time.

.param ramp=100n
.param settle=50u

vsup vdd 0  dc {vdd}   pwl(0 0 {ramp} {vdd})
vcm  cm  0  dc 0       pwl(0 0 {ramp+settle} 0 {ramp+settle+10n} 50m)
vp   sp  cm dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
vn   sn  cm dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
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

.control
set wr_singlescale
set wr_vecnames

* operating point at full supply
op
wrdata startup_op.dat v(xbuf.vbp) v(xbuf.vbn) v(bufp) v(bufn) v(xbuf.xbias.ns) v(vdd)

* ramp of 100 ns
alterparam ramp=100n
reset
tran 10n 80.1u 0 100n
wrdata startup_100ns.dat v(xbuf.vbp) v(xbuf.vbn) v(bufp) v(bufn) v(xbuf.xbias.ns) v(vdd) v(cm)

* ramp of 10 us
alterparam ramp=10u
reset
tran 10n 90u 0 100n
wrdata startup_10us.dat v(xbuf.vbp) v(xbuf.vbn) v(bufp) v(bufn) v(xbuf.xbias.ns) v(vdd) v(cm)

* ramp of 1 ms
alterparam ramp=1m
reset
tran 10n 1.08m 0 100n
wrdata startup_1ms.dat v(xbuf.vbp) v(xbuf.vbn) v(bufp) v(bufn) v(xbuf.xbias.ns) v(vdd) v(cm)
.endc

.end
