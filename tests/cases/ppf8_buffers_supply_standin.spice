* -----------------------------------------------------------------------------
* ppf8_buffers_supply_standin.spice  Kit devices of the ppf8 buffers, held apart
* -----------------------------------------------------------------------------
* For the supply bench test only. Every device that the bench reads stands
* alone, with its gate and drain held against its own source terminal, so its
* vds is known and its drain current flows through the ammeter vd_NAME. The
* pfet drains return to vss, so their currents reach the supply. The pair
* pfet's gate and drain follow fixed fractions of the supply, which gives the
* pair current a supply dependence. dgate steps every gate at once, which the
* test uses for gm by difference.

.param dgate = 0

.subckt ppf8_buffers vdd vss inp inn bufp bufn
rdd   vdd  vss  900
eoutp bufp vss  vdd vss 0.5
eoutn bufn vss  vdd vss 0.5
xbias vdd  vss  ppf8_bias
xbufp vdd  vss  ppf8_buffer share=0.5
xbufn vdd  vss  ppf8_buffer share=0.45
.ends ppf8_buffers

.subckt ppf8_bias vdd vss
XMref1       d_mref1       g_mref1       vss vss sky130_fd_pr__nfet_01v8 L=2    W=20  nf=4
vg_mref1     g_mref1       vss           {0.70 + dgate}
vd_mref1     d_mref1       vss           0.71
XMref2       d_mref2       g_mref2       vss vss sky130_fd_pr__nfet_01v8 L=2    W=160 nf=32
vg_mref2     g_mref2       vss           {0.62 + dgate}
vd_mref2     d_mref2       vss           0.26
XMref3       d_mref3       g_mref3       vdd vdd sky130_fd_pr__pfet_01v8 L=2    W=40  nf=8
vg_mref3     vdd           g_mref3       {1.25 + dgate}
vd_mref3     d_mref3       r_mref3       0
bd_mref3     r_mref3       vss           v = v(vdd) - 1.24
XMref4       d_mref4       g_mref4       vdd vdd sky130_fd_pr__pfet_01v8 L=2    W=40  nf=8
vg_mref4     vdd           g_mref4       {1.25 + dgate}
vd_mref4     d_mref4       r_mref4       0
bd_mref4     r_mref4       vss           v = v(vdd) - 0.89
XMst1        d_mst1        g_mst1        vss vss sky130_fd_pr__nfet_01v8 L=0.5  W=10  nf=2
vg_mst1      g_mst1        vss           {0.70 + dgate}
vd_mst1      d_mst1        vss           0.011
XMst2        d_mst2        g_mst2        vss vss sky130_fd_pr__nfet_01v8 L=1    W=1   nf=1
vg_mst2      g_mst2        vss           {0.30 + dgate}
vd_mst2      d_mst2        vss           0.37
XMtfeed      d_mtfeed      g_mtfeed      vdd vdd sky130_fd_pr__pfet_01v8 L=2    W=5   nf=1
vg_mtfeed    vdd           g_mtfeed      {1.25 + dgate}
vd_mtfeed    d_mtfeed      r_mtfeed      0
bd_mtfeed    r_mtfeed      vss           v = v(vdd) - 1.03
XMtdiode     d_mtdiode     g_mtdiode     vss vss sky130_fd_pr__nfet_01v8 L=1    W=20  nf=4
vg_mtdiode   g_mtdiode     vss           {0.58 + dgate}
vd_mtdiode   d_mtdiode     vss           0.58
XMpr         d_mpr         g_mpr         vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40  nf=8
vg_mpr       vdd           g_mpr         {0.81 + dgate}
vd_mpr       d_mpr         r_mpr         0
bd_mpr       r_mpr         vss           v = v(vdd) - 0.80
XMnr         d_mnr         g_mnr         vss vss sky130_fd_pr__nfet_01v8 L=2    W=160 nf=32
vg_mnr       g_mnr         vss           {0.70 + dgate}
vd_mnr       d_mnr         vss           0.81
XMvb         d_mvb         g_mvb         vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40  nf=8
vg_mvb       vdd           g_mvb         {0.81 + dgate}
vd_mvb       d_mvb         r_mvb         0
bd_mvb       r_mvb         vss           v = v(vdd) - 0.69
XMdiode      d_mdiode      g_mdiode      vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5   nf=1
vg_mdiode    g_mdiode      vss           {0.70 + dgate}
vd_mdiode    d_mdiode      vss           0.92
XMservo_inp  d_mservo_inp  g_mservo_inp  vss vss sky130_fd_pr__nfet_01v8 L=0.5  W=8   nf=1
vg_mservo_inp  g_mservo_inp  vss         {0.55 + dgate}
vd_mservo_inp  d_mservo_inp  vss         0.25
XMservo_inm  d_mservo_inm  g_mservo_inm  vss vss sky130_fd_pr__nfet_01v8 L=0.5  W=8   nf=1
vg_mservo_inm  g_mservo_inm  vss         {0.56 + dgate}
vd_mservo_inm  d_mservo_inm  vss         0.49
XMservo_lda  d_mservo_lda  g_mservo_lda  vdd vdd sky130_fd_pr__pfet_01v8 L=2    W=1   nf=1
vg_mservo_lda  vdd           g_mservo_lda  {1.13 + dgate}
vd_mservo_lda  d_mservo_lda  r_mservo_lda  0
bd_mservo_lda  r_mservo_lda  vss           v = v(vdd) - 1.12
XMservo_ldb  d_mservo_ldb  g_mservo_ldb  vdd vdd sky130_fd_pr__pfet_01v8 L=2    W=1   nf=1
vg_mservo_ldb  vdd           g_mservo_ldb  {1.13 + dgate}
vd_mservo_ldb  d_mservo_ldb  r_mservo_ldb  0
bd_mservo_ldb  r_mservo_ldb  vss           v = v(vdd) - 0.90
XMservo_tail d_mservo_tail g_mservo_tail vss vss sky130_fd_pr__nfet_01v8 L=1    W=5   nf=1
vg_mservo_tail g_mservo_tail vss         {0.58 + dgate}
vd_mservo_tail d_mservo_tail vss         0.235
.ends ppf8_bias

.subckt ppf8_buffer vdd vss share=0.5
XMp          d_mp          g_mp          vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=160 nf=32
eg_mp        vdd           b_mp          vdd vss {share}
vg_mp        b_mp          g_mp          {dgate}
vd_mp        d_mp          r_mp          0
bd_mp        r_mp          vss           v = 0.52 * v(vdd)
XMn          d_mn          g_mn          vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20  nf=4
vg_mn        g_mn          vss           {0.60 + dgate}
vd_mn        d_mn          vss           0.795
XMservo_inp  d_mservo_inp  g_mservo_inp  vss vss sky130_fd_pr__nfet_01v8 L=0.5  W=8   nf=1
vg_mservo_inp  g_mservo_inp  vss         {0.55 + dgate}
vd_mservo_inp  d_mservo_inp  vss         0.245
XMservo_inm  d_mservo_inm  g_mservo_inm  vss vss sky130_fd_pr__nfet_01v8 L=0.5  W=8   nf=1
vg_mservo_inm  g_mservo_inm  vss         {0.56 + dgate}
vd_mservo_inm  d_mservo_inm  vss         0.705
XMservo_lda  d_mservo_lda  g_mservo_lda  vdd vdd sky130_fd_pr__pfet_01v8 L=2    W=1   nf=1
vg_mservo_lda  vdd           g_mservo_lda  {1.13 + dgate}
vd_mservo_lda  d_mservo_lda  r_mservo_lda  0
bd_mservo_lda  r_mservo_lda  vss           v = v(vdd) - 1.135
XMservo_ldb  d_mservo_ldb  g_mservo_ldb  vdd vdd sky130_fd_pr__pfet_01v8 L=2    W=1   nf=1
vg_mservo_ldb  vdd           g_mservo_ldb  {1.13 + dgate}
vd_mservo_ldb  d_mservo_ldb  r_mservo_ldb  0
bd_mservo_ldb  r_mservo_ldb  vss           v = v(vdd) - 0.67
XMservo_tail d_mservo_tail g_mservo_tail vss vss sky130_fd_pr__nfet_01v8 L=1    W=5   nf=1
vg_mservo_tail g_mservo_tail vss         {0.58 + dgate}
vd_mservo_tail d_mservo_tail vss         0.24
.ends ppf8_buffer
