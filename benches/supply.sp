* ppf8 supply bench: supply, reference and pair currents and bias headroom
* Inputs follow mid-supply through 50 Ohm while vdd is swept from 1.5 to 1.98 V.
* At 1.62 V an operating point gives vds and vdsat = 2 id/gm, in mV, of every
* bias device and of the pair and servo of bufp.

vsup vdd 0 {vdd}
ep   sp  0 vdd 0 0.5
en   sn  0 vdd 0 0.5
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
* The kit's models give vds and id of a pfet as source-drain figures, positive
* in saturation, so both kinds take the same expressions. Their vds lies
* inside the series resistances, a few mV short of the terminals.

save i(vsup) @m.xbuf.xbias.xmref2.msky130_fd_pr__nfet_01v8[id]
+ @m.xbuf.xbufp.xmp.msky130_fd_pr__pfet_01v8[id] @m.xbuf.xbufn.xmp.msky130_fd_pr__pfet_01v8[id]

* ---------------------------------------------------------------------------
* Supply sweep
* ---------------------------------------------------------------------------

dc vsup 1.5 1.98 0.01
let idd       = -1000 * i(vsup)
let reference = 1e6 * @m.xbuf.xbias.xmref2.msky130_fd_pr__nfet_01v8[id]
let pairp     =  1000 * @m.xbuf.xbufp.xmp.msky130_fd_pr__pfet_01v8[id]
let pairn     =  1000 * @m.xbuf.xbufn.xmp.msky130_fd_pr__pfet_01v8[id]

meas dc idd_1v5_ma        find idd       at=1.5
meas dc idd_1v56_ma       find idd       at=1.56
meas dc idd_1v62_ma       find idd       at=1.62
meas dc idd_1v8_ma        find idd       at=1.8
meas dc idd_1v98_ma       find idd       at=1.98
meas dc reference_1v5_ua  find reference at=1.5
meas dc reference_1v56_ua find reference at=1.56
meas dc reference_1v62_ua find reference at=1.62
meas dc reference_1v8_ua  find reference at=1.8
meas dc reference_1v98_ua find reference at=1.98
meas dc pairp_1v5_ma      find pairp     at=1.5
meas dc pairp_1v56_ma     find pairp     at=1.56
meas dc pairp_1v62_ma     find pairp     at=1.62
meas dc pairp_1v8_ma      find pairp     at=1.8
meas dc pairp_1v98_ma     find pairp     at=1.98
meas dc pairn_1v5_ma      find pairn     at=1.5
meas dc pairn_1v56_ma     find pairn     at=1.56
meas dc pairn_1v62_ma     find pairn     at=1.62
meas dc pairn_1v8_ma      find pairn     at=1.8
meas dc pairn_1v98_ma     find pairn     at=1.98
let pairp_change_pct = 100 * (pairp_1v62_ma / pairp_1v8_ma - 1)
let pairn_change_pct = 100 * (pairn_1v62_ma / pairn_1v8_ma - 1)
print pairp_change_pct pairn_change_pct

* ---------------------------------------------------------------------------
* Operating point at 1.62 V
* ---------------------------------------------------------------------------

alter vsup dc = 1.62
op

* ---------------------------------------------------------------------------
* Bias devices
* ---------------------------------------------------------------------------

let bias_mref1_vds_mv         = 1000 * @m.xbuf.xbias.xmref1.msky130_fd_pr__nfet_01v8[vds]
let bias_mref1_vdsat_mv       = 2000 * @m.xbuf.xbias.xmref1.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbias.xmref1.msky130_fd_pr__nfet_01v8[gm]
let bias_mref2_vds_mv         = 1000 * @m.xbuf.xbias.xmref2.msky130_fd_pr__nfet_01v8[vds]
let bias_mref2_vdsat_mv       = 2000 * @m.xbuf.xbias.xmref2.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbias.xmref2.msky130_fd_pr__nfet_01v8[gm]
let bias_mref3_vds_mv         = 1000 * @m.xbuf.xbias.xmref3.msky130_fd_pr__pfet_01v8[vds]
let bias_mref3_vdsat_mv       = 2000 * @m.xbuf.xbias.xmref3.msky130_fd_pr__pfet_01v8[id]
+                             / @m.xbuf.xbias.xmref3.msky130_fd_pr__pfet_01v8[gm]
let bias_mref4_vds_mv         = 1000 * @m.xbuf.xbias.xmref4.msky130_fd_pr__pfet_01v8[vds]
let bias_mref4_vdsat_mv       = 2000 * @m.xbuf.xbias.xmref4.msky130_fd_pr__pfet_01v8[id]
+                             / @m.xbuf.xbias.xmref4.msky130_fd_pr__pfet_01v8[gm]
let bias_mst1_vds_mv          = 1000 * @m.xbuf.xbias.xmst1.msky130_fd_pr__nfet_01v8[vds]
let bias_mst1_vdsat_mv        = 2000 * @m.xbuf.xbias.xmst1.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbias.xmst1.msky130_fd_pr__nfet_01v8[gm]
let bias_mst2_vds_mv          = 1000 * @m.xbuf.xbias.xmst2.msky130_fd_pr__nfet_01v8[vds]
let bias_mst2_vdsat_mv        = 2000 * @m.xbuf.xbias.xmst2.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbias.xmst2.msky130_fd_pr__nfet_01v8[gm]
let bias_mtfeed_vds_mv        = 1000 * @m.xbuf.xbias.xmtfeed.msky130_fd_pr__pfet_01v8[vds]
let bias_mtfeed_vdsat_mv      = 2000 * @m.xbuf.xbias.xmtfeed.msky130_fd_pr__pfet_01v8[id]
+                             / @m.xbuf.xbias.xmtfeed.msky130_fd_pr__pfet_01v8[gm]
let bias_mtdiode_vds_mv       = 1000 * @m.xbuf.xbias.xmtdiode.msky130_fd_pr__nfet_01v8[vds]
let bias_mtdiode_vdsat_mv     = 2000 * @m.xbuf.xbias.xmtdiode.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbias.xmtdiode.msky130_fd_pr__nfet_01v8[gm]
let bias_mpr_vds_mv           = 1000 * @m.xbuf.xbias.xmpr.msky130_fd_pr__pfet_01v8[vds]
let bias_mpr_vdsat_mv         = 2000 * @m.xbuf.xbias.xmpr.msky130_fd_pr__pfet_01v8[id]
+                             / @m.xbuf.xbias.xmpr.msky130_fd_pr__pfet_01v8[gm]
let bias_mnr_vds_mv           = 1000 * @m.xbuf.xbias.xmnr.msky130_fd_pr__nfet_01v8[vds]
let bias_mnr_vdsat_mv         = 2000 * @m.xbuf.xbias.xmnr.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbias.xmnr.msky130_fd_pr__nfet_01v8[gm]
let bias_mvb_vds_mv           = 1000 * @m.xbuf.xbias.xmvb.msky130_fd_pr__pfet_01v8[vds]
let bias_mvb_vdsat_mv         = 2000 * @m.xbuf.xbias.xmvb.msky130_fd_pr__pfet_01v8[id]
+                             / @m.xbuf.xbias.xmvb.msky130_fd_pr__pfet_01v8[gm]
let bias_mdiode_vds_mv        = 1000 * @m.xbuf.xbias.xmdiode.msky130_fd_pr__nfet_01v8[vds]
let bias_mdiode_vdsat_mv      = 2000 * @m.xbuf.xbias.xmdiode.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbias.xmdiode.msky130_fd_pr__nfet_01v8[gm]
let bias_mservo_inp_vds_mv    = 1000 * @m.xbuf.xbias.xmservo_inp.msky130_fd_pr__nfet_01v8[vds]
let bias_mservo_inp_vdsat_mv  = 2000 * @m.xbuf.xbias.xmservo_inp.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbias.xmservo_inp.msky130_fd_pr__nfet_01v8[gm]
let bias_mservo_inm_vds_mv    = 1000 * @m.xbuf.xbias.xmservo_inm.msky130_fd_pr__nfet_01v8[vds]
let bias_mservo_inm_vdsat_mv  = 2000 * @m.xbuf.xbias.xmservo_inm.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbias.xmservo_inm.msky130_fd_pr__nfet_01v8[gm]
let bias_mservo_lda_vds_mv    = 1000 * @m.xbuf.xbias.xmservo_lda.msky130_fd_pr__pfet_01v8[vds]
let bias_mservo_lda_vdsat_mv  = 2000 * @m.xbuf.xbias.xmservo_lda.msky130_fd_pr__pfet_01v8[id]
+                             / @m.xbuf.xbias.xmservo_lda.msky130_fd_pr__pfet_01v8[gm]
let bias_mservo_ldb_vds_mv    = 1000 * @m.xbuf.xbias.xmservo_ldb.msky130_fd_pr__pfet_01v8[vds]
let bias_mservo_ldb_vdsat_mv  = 2000 * @m.xbuf.xbias.xmservo_ldb.msky130_fd_pr__pfet_01v8[id]
+                             / @m.xbuf.xbias.xmservo_ldb.msky130_fd_pr__pfet_01v8[gm]
let bias_mservo_tail_vds_mv   = 1000 * @m.xbuf.xbias.xmservo_tail.msky130_fd_pr__nfet_01v8[vds]
let bias_mservo_tail_vdsat_mv = 2000 * @m.xbuf.xbias.xmservo_tail.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbias.xmservo_tail.msky130_fd_pr__nfet_01v8[gm]

print bias_mref1_vds_mv bias_mref1_vdsat_mv bias_mref2_vds_mv bias_mref2_vdsat_mv
print bias_mref3_vds_mv bias_mref3_vdsat_mv bias_mref4_vds_mv bias_mref4_vdsat_mv
print bias_mst1_vds_mv bias_mst1_vdsat_mv bias_mst2_vds_mv bias_mst2_vdsat_mv
print bias_mtfeed_vds_mv bias_mtfeed_vdsat_mv bias_mtdiode_vds_mv bias_mtdiode_vdsat_mv
print bias_mpr_vds_mv bias_mpr_vdsat_mv bias_mnr_vds_mv bias_mnr_vdsat_mv
print bias_mvb_vds_mv bias_mvb_vdsat_mv bias_mdiode_vds_mv bias_mdiode_vdsat_mv
print bias_mservo_inp_vds_mv bias_mservo_inp_vdsat_mv bias_mservo_inm_vds_mv bias_mservo_inm_vdsat_mv
print bias_mservo_lda_vds_mv bias_mservo_lda_vdsat_mv bias_mservo_ldb_vds_mv bias_mservo_ldb_vdsat_mv
print bias_mservo_tail_vds_mv bias_mservo_tail_vdsat_mv

* ---------------------------------------------------------------------------
* Pair and servo of bufp
* ---------------------------------------------------------------------------

let bufp_mp_vds_mv            = 1000 * @m.xbuf.xbufp.xmp.msky130_fd_pr__pfet_01v8[vds]
let bufp_mp_vdsat_mv          = 2000 * @m.xbuf.xbufp.xmp.msky130_fd_pr__pfet_01v8[id]
+                             / @m.xbuf.xbufp.xmp.msky130_fd_pr__pfet_01v8[gm]
let bufp_mn_vds_mv            = 1000 * @m.xbuf.xbufp.xmn.msky130_fd_pr__nfet_01v8[vds]
let bufp_mn_vdsat_mv          = 2000 * @m.xbuf.xbufp.xmn.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbufp.xmn.msky130_fd_pr__nfet_01v8[gm]
let bufp_mservo_inp_vds_mv    = 1000 * @m.xbuf.xbufp.xmservo_inp.msky130_fd_pr__nfet_01v8[vds]
let bufp_mservo_inp_vdsat_mv  = 2000 * @m.xbuf.xbufp.xmservo_inp.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbufp.xmservo_inp.msky130_fd_pr__nfet_01v8[gm]
let bufp_mservo_inm_vds_mv    = 1000 * @m.xbuf.xbufp.xmservo_inm.msky130_fd_pr__nfet_01v8[vds]
let bufp_mservo_inm_vdsat_mv  = 2000 * @m.xbuf.xbufp.xmservo_inm.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbufp.xmservo_inm.msky130_fd_pr__nfet_01v8[gm]
let bufp_mservo_lda_vds_mv    = 1000 * @m.xbuf.xbufp.xmservo_lda.msky130_fd_pr__pfet_01v8[vds]
let bufp_mservo_lda_vdsat_mv  = 2000 * @m.xbuf.xbufp.xmservo_lda.msky130_fd_pr__pfet_01v8[id]
+                             / @m.xbuf.xbufp.xmservo_lda.msky130_fd_pr__pfet_01v8[gm]
let bufp_mservo_ldb_vds_mv    = 1000 * @m.xbuf.xbufp.xmservo_ldb.msky130_fd_pr__pfet_01v8[vds]
let bufp_mservo_ldb_vdsat_mv  = 2000 * @m.xbuf.xbufp.xmservo_ldb.msky130_fd_pr__pfet_01v8[id]
+                             / @m.xbuf.xbufp.xmservo_ldb.msky130_fd_pr__pfet_01v8[gm]
let bufp_mservo_tail_vds_mv   = 1000 * @m.xbuf.xbufp.xmservo_tail.msky130_fd_pr__nfet_01v8[vds]
let bufp_mservo_tail_vdsat_mv = 2000 * @m.xbuf.xbufp.xmservo_tail.msky130_fd_pr__nfet_01v8[id]
+                             / @m.xbuf.xbufp.xmservo_tail.msky130_fd_pr__nfet_01v8[gm]

print bufp_mp_vds_mv bufp_mp_vdsat_mv bufp_mn_vds_mv bufp_mn_vdsat_mv
print bufp_mservo_inp_vds_mv bufp_mservo_inp_vdsat_mv bufp_mservo_inm_vds_mv bufp_mservo_inm_vdsat_mv
print bufp_mservo_lda_vds_mv bufp_mservo_lda_vdsat_mv bufp_mservo_ldb_vds_mv bufp_mservo_ldb_vdsat_mv
print bufp_mservo_tail_vds_mv bufp_mservo_tail_vdsat_mv
.endc

.end
