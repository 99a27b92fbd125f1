* ppf8 ac bench: gain and -3 dB bandwidth of both buffers into the filter
* Antiphase drive through 50 Ohm at mid-supply, 50 fF on every filter output
* Each gain is read against the buffer's own input port, after the 50 Ohm.
* The post script finds the -3 dB points from ac_gain.dat, so the sweep has
* 100 points a decade, which keeps the interpolated reading well within 1 %.

vsup vdd 0 {vdd}
vp   sp  0 dc {vdd/2} ac 0.5 0
vn   sn  0 dc {vdd/2} ac 0.5 180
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

.ac dec 100 1meg 3g

.control
run
set wr_singlescale
set wr_vecnames
let gainp = abs(v(bufp) / v(inp))
let gainn = abs(v(bufn) / v(inn))
wrdata ac_gain.dat gainp gainn
.endc

.end
