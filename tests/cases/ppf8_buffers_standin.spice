* -----------------------------------------------------------------------------
* ppf8_buffers_standin.spice  Behavioral stand-in of the ppf8 buffers
* -----------------------------------------------------------------------------
* Ideal elements, for bench tests only. Each buffer is an inverting unity
* amplifier with one pole and a series output resistance, and an integrating
* servo with time constant servo holds its output at vmid. The bias nets follow
* the supply through a 2 us lag, so the startup bench has a reference to wait
* for, and so does the voltage across Rs of the bias (xbias.ns), 6 % of the
* supply. The supply draws 2 mA at 1.8 V through rdd.

.subckt ppf8_buffers vdd vss inp inn bufp bufn pole=700meg rout=30 servo=3u

* supply current, mid-supply and bias
rdd     vdd     vss     900
bmid    vmid    vss     v = v(vdd, vss) / 2
bbp     vbpin   vss     v = 0.55 * v(vdd, vss)
rbp     vbpin   vbp     10k
cbp     vbp     vss     200p
bbn     vbnin   vss     v = 0.35 * v(vdd, vss)
rbn     vbnin   vbn     10k
cbn     vbn     vss     200p
xbias   vdd     vss     ppf8_bias_standin

* buffer of inp
cinp    inp     vss     100f
bcorep  corep   vss     v = v(vmid, vss) - v(inp, vss) + v(servop, vss)
rpolep  corep   polep   1k
cpolep  polep   vss     {1 / (6.283185307 * 1k * pole)}
eoutp   drivep  vss     polep vss 1
routp   drivep  bufp    {rout}
bservop servop  vss     i = 1m * v(bufp, vmid)
cservop servop  vss     {1m * servo}
rservop servop  vss     1g

* buffer of inn
cinn    inn     vss     100f
bcoren  coren   vss     v = v(vmid, vss) - v(inn, vss) + v(servon, vss)
rpolen  coren   polen   1k
cpolen  polen   vss     {1 / (6.283185307 * 1k * pole)}
eoutn   driven  vss     polen vss 1
routn   driven  bufn    {rout}
bservon servon  vss     i = 1m * v(bufn, vmid)
cservon servon  vss     {1m * servo}
rservon servon  vss     1g

.ends ppf8_buffers

* reference of the bias, the voltage across Rs
.subckt ppf8_bias_standin vdd vss
bns     nsin    vss     v = 0.06 * v(vdd, vss)
rns     nsin    ns      10k
cns     ns      vss     200p
.ends ppf8_bias_standin
