* ppf8_filter, hand-made extracted netlist for the wiring tests
.subckt ppf8_filter vp vn a2_0 a2_1 a2_2 a2_3 vss
X0 a1_0 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X1 a1_0 vp vss sky130_fd_pr__res_high_po_1p41 l=9.65
C0 a1_0 vp 19f
C1 a1_1 vn 10f
C2 vn a1_1 5.3f
C3 a1_2 vn 19e-15
C4 vp a1_3 15.3e-15
C5 a2_0 a1_1 5.3f
C6 a2_1 a1_2 5.3f
C7 a1_3 a2_2 5.3f
C8 a2_3 a1_0 5.3f
C9 a1_0 vss 2f
C10 a1_0 a1_1 0.4f
.ends ppf8_filter
