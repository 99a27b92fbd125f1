* -----------------------------------------------------------------------------
* ppf8_filter_resistive.spice  Plain resistor load in place of the filter
* -----------------------------------------------------------------------------
* Ideal resistors, for the hand check of the ac bench. Each input sees 1 kOhm
* to vss and no capacitance, so the buffer's own pole sets the bandwidth.

.subckt ppf8_filter vp vn out0 out1 out2 out3 out4 out5 out6 out7 vss
rvp     vp      vss     1k
rvn     vn      vss     1k
rout0   out0    vss     1k
rout1   out1    vss     1k
rout2   out2    vss     1k
rout3   out3    vss     1k
rout4   out4    vss     1k
rout5   out5    vss     1k
rout6   out6    vss     1k
rout7   out7    vss     1k
.ends ppf8_filter
