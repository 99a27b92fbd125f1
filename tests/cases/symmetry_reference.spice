* written by microsizer.netlist (microsizer schematic specs/ppf8.toml) from tests/cases/symmetry_sizing.json, kit devices
.subckt ppf8_filter vp vn out0 out1 out2 out3 out4 out5 out6 out7 vss
* stage a1
XRa1_0_0_0 vp a1_0 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRa1_0_1_0 vp a1_0 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRa1_1_0_0 vp a1_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRa1_1_1_0 vp a1_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRa1_2_0_0 vn a1_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRa1_2_1_0 vn a1_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRa1_3_0_0 vn a1_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRa1_3_1_0 vn a1_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XCa1_0_0 a1_0 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_0_1 a1_0 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_0_2 a1_0 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_0_3 a1_0 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_0_4 a1_0 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_0_5 a1_0 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_0_6 a1_0 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_0_7 a1_0 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_0_8 a1_0 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_1_0 a1_1 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_1_1 a1_1 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_1_2 a1_1 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_1_3 a1_1 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_1_4 a1_1 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_1_5 a1_1 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_1_6 a1_1 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_1_7 a1_1 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_1_8 a1_1 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_2_0 a1_2 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_2_1 a1_2 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_2_2 a1_2 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_2_3 a1_2 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_2_4 a1_2 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_2_5 a1_2 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_2_6 a1_2 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_2_7 a1_2 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_2_8 a1_2 vn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_3_0 a1_3 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_3_1 a1_3 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_3_2 a1_3 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_3_3 a1_3 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_3_4 a1_3 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_3_5 a1_3 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_3_6 a1_3 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_3_7 a1_3 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa1_3_8 a1_3 vp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
* stage a2
XRa2_0_0_0 a1_0 a2_0 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRa2_1_0_0 a1_1 a2_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRa2_2_0_0 a1_2 a2_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRa2_3_0_0 a1_3 a2_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XCa2_0_0 a2_0 a1_1 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa2_0_1 a2_0 a1_1 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa2_0_2 a2_0 a1_1 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa2_1_0 a2_1 a1_2 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa2_1_1 a2_1 a1_2 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa2_1_2 a2_1 a1_2 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa2_2_0 a2_2 a1_3 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa2_2_1 a2_2 a1_3 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa2_2_2 a2_2 a1_3 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa2_3_0 a2_3 a1_0 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa2_3_1 a2_3 a1_0 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCa2_3_2 a2_3 a1_0 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
* stage b1
XRb1_0_0_0 a2_0 b1_0_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0_0_1 b1_0_0_1 b1_0_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0_0_2 b1_0_0_2 b1_0_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0_0_3 b1_0_0_3 b1_0_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0_0_4 b1_0_0_4 b1_0 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0m_0_0 a2_3 b1_0m_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0m_0_1 b1_0m_0_1 b1_0m_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0m_0_2 b1_0m_0_2 b1_0m_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0m_0_3 b1_0m_0_3 b1_0m_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0m_0_4 b1_0m_0_4 b1_0m_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0m_0_5 b1_0m_0_5 b1_0m_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0m_0_6 b1_0m_0_6 b1_0 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0p_0_0 a2_0 b1_0p_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0p_0_1 b1_0p_0_1 b1_0p_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0p_0_2 b1_0p_0_2 b1_0p_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0p_0_3 b1_0p_0_3 b1_0p_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0p_0_4 b1_0p_0_4 b1_0p_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0p_0_5 b1_0p_0_5 b1_0p_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_0p_0_6 b1_0p_0_6 b1_0 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1_0_0 a2_0 b1_1_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1_0_1 b1_1_0_1 b1_1_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1_0_2 b1_1_0_2 b1_1_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1_0_3 b1_1_0_3 b1_1_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1_0_4 b1_1_0_4 b1_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1m_0_0 a2_0 b1_1m_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1m_0_1 b1_1m_0_1 b1_1m_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1m_0_2 b1_1m_0_2 b1_1m_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1m_0_3 b1_1m_0_3 b1_1m_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1m_0_4 b1_1m_0_4 b1_1m_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1m_0_5 b1_1m_0_5 b1_1m_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1m_0_6 b1_1m_0_6 b1_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1p_0_0 a2_1 b1_1p_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1p_0_1 b1_1p_0_1 b1_1p_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1p_0_2 b1_1p_0_2 b1_1p_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1p_0_3 b1_1p_0_3 b1_1p_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1p_0_4 b1_1p_0_4 b1_1p_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1p_0_5 b1_1p_0_5 b1_1p_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_1p_0_6 b1_1p_0_6 b1_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2_0_0 a2_1 b1_2_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2_0_1 b1_2_0_1 b1_2_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2_0_2 b1_2_0_2 b1_2_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2_0_3 b1_2_0_3 b1_2_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2_0_4 b1_2_0_4 b1_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2m_0_0 a2_0 b1_2m_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2m_0_1 b1_2m_0_1 b1_2m_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2m_0_2 b1_2m_0_2 b1_2m_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2m_0_3 b1_2m_0_3 b1_2m_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2m_0_4 b1_2m_0_4 b1_2m_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2m_0_5 b1_2m_0_5 b1_2m_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2m_0_6 b1_2m_0_6 b1_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2p_0_0 a2_1 b1_2p_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2p_0_1 b1_2p_0_1 b1_2p_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2p_0_2 b1_2p_0_2 b1_2p_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2p_0_3 b1_2p_0_3 b1_2p_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2p_0_4 b1_2p_0_4 b1_2p_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2p_0_5 b1_2p_0_5 b1_2p_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_2p_0_6 b1_2p_0_6 b1_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3_0_0 a2_1 b1_3_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3_0_1 b1_3_0_1 b1_3_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3_0_2 b1_3_0_2 b1_3_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3_0_3 b1_3_0_3 b1_3_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3_0_4 b1_3_0_4 b1_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3m_0_0 a2_1 b1_3m_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3m_0_1 b1_3m_0_1 b1_3m_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3m_0_2 b1_3m_0_2 b1_3m_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3m_0_3 b1_3m_0_3 b1_3m_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3m_0_4 b1_3m_0_4 b1_3m_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3m_0_5 b1_3m_0_5 b1_3m_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3m_0_6 b1_3m_0_6 b1_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3p_0_0 a2_2 b1_3p_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3p_0_1 b1_3p_0_1 b1_3p_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3p_0_2 b1_3p_0_2 b1_3p_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3p_0_3 b1_3p_0_3 b1_3p_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3p_0_4 b1_3p_0_4 b1_3p_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3p_0_5 b1_3p_0_5 b1_3p_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_3p_0_6 b1_3p_0_6 b1_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4_0_0 a2_2 b1_4_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4_0_1 b1_4_0_1 b1_4_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4_0_2 b1_4_0_2 b1_4_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4_0_3 b1_4_0_3 b1_4_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4_0_4 b1_4_0_4 b1_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4m_0_0 a2_1 b1_4m_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4m_0_1 b1_4m_0_1 b1_4m_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4m_0_2 b1_4m_0_2 b1_4m_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4m_0_3 b1_4m_0_3 b1_4m_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4m_0_4 b1_4m_0_4 b1_4m_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4m_0_5 b1_4m_0_5 b1_4m_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4m_0_6 b1_4m_0_6 b1_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4p_0_0 a2_2 b1_4p_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4p_0_1 b1_4p_0_1 b1_4p_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4p_0_2 b1_4p_0_2 b1_4p_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4p_0_3 b1_4p_0_3 b1_4p_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4p_0_4 b1_4p_0_4 b1_4p_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4p_0_5 b1_4p_0_5 b1_4p_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_4p_0_6 b1_4p_0_6 b1_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5_0_0 a2_2 b1_5_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5_0_1 b1_5_0_1 b1_5_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5_0_2 b1_5_0_2 b1_5_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5_0_3 b1_5_0_3 b1_5_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5_0_4 b1_5_0_4 b1_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5m_0_0 a2_2 b1_5m_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5m_0_1 b1_5m_0_1 b1_5m_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5m_0_2 b1_5m_0_2 b1_5m_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5m_0_3 b1_5m_0_3 b1_5m_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5m_0_4 b1_5m_0_4 b1_5m_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5m_0_5 b1_5m_0_5 b1_5m_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5m_0_6 b1_5m_0_6 b1_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5p_0_0 a2_3 b1_5p_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5p_0_1 b1_5p_0_1 b1_5p_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5p_0_2 b1_5p_0_2 b1_5p_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5p_0_3 b1_5p_0_3 b1_5p_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5p_0_4 b1_5p_0_4 b1_5p_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5p_0_5 b1_5p_0_5 b1_5p_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_5p_0_6 b1_5p_0_6 b1_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6_0_0 a2_3 b1_6_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6_0_1 b1_6_0_1 b1_6_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6_0_2 b1_6_0_2 b1_6_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6_0_3 b1_6_0_3 b1_6_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6_0_4 b1_6_0_4 b1_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6m_0_0 a2_2 b1_6m_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6m_0_1 b1_6m_0_1 b1_6m_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6m_0_2 b1_6m_0_2 b1_6m_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6m_0_3 b1_6m_0_3 b1_6m_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6m_0_4 b1_6m_0_4 b1_6m_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6m_0_5 b1_6m_0_5 b1_6m_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6m_0_6 b1_6m_0_6 b1_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6p_0_0 a2_3 b1_6p_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6p_0_1 b1_6p_0_1 b1_6p_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6p_0_2 b1_6p_0_2 b1_6p_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6p_0_3 b1_6p_0_3 b1_6p_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6p_0_4 b1_6p_0_4 b1_6p_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6p_0_5 b1_6p_0_5 b1_6p_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_6p_0_6 b1_6p_0_6 b1_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7_0_0 a2_3 b1_7_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7_0_1 b1_7_0_1 b1_7_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7_0_2 b1_7_0_2 b1_7_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7_0_3 b1_7_0_3 b1_7_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7_0_4 b1_7_0_4 b1_7 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7m_0_0 a2_3 b1_7m_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7m_0_1 b1_7m_0_1 b1_7m_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7m_0_2 b1_7m_0_2 b1_7m_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7m_0_3 b1_7m_0_3 b1_7m_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7m_0_4 b1_7m_0_4 b1_7m_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7m_0_5 b1_7m_0_5 b1_7m_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7m_0_6 b1_7m_0_6 b1_7 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7p_0_0 a2_0 b1_7p_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7p_0_1 b1_7p_0_1 b1_7p_0_2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7p_0_2 b1_7p_0_2 b1_7p_0_3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7p_0_3 b1_7p_0_3 b1_7p_0_4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7p_0_4 b1_7p_0_4 b1_7p_0_5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7p_0_5 b1_7p_0_5 b1_7p_0_6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb1_7p_0_6 b1_7p_0_6 b1_7 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
* stage b2
XRb2_0_0_0 b1_0 b2_0_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_0_0_1 b2_0_0_1 out0 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_1_0_0 b1_1 b2_1_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_1_0_1 b2_1_0_1 out1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_2_0_0 b1_2 b2_2_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_2_0_1 b2_2_0_1 out2 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_3_0_0 b1_3 b2_3_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_3_0_1 b2_3_0_1 out3 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_4_0_0 b1_4 b2_4_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_4_0_1 b2_4_0_1 out4 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_5_0_0 b1_5 b2_5_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_5_0_1 b2_5_0_1 out5 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_6_0_0 b1_6 b2_6_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_6_0_1 b2_6_0_1 out6 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_7_0_0 b1_7 b2_7_0_1 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XRb2_7_0_1 b2_7_0_1 out7 vss sky130_fd_pr__res_high_po_1p41 L=9.65 mult=1 m=1
XCb2_0_0 out0 b1_2 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCb2_1_0 out1 b1_3 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCb2_2_0 out2 b1_4 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCb2_3_0 out3 b1_5 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCb2_4_0 out4 b1_6 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCb2_5_0 out5 b1_7 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCb2_6_0 out6 b1_0 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
XCb2_7_0 out7 b1_1 sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
.ends ppf8_filter
