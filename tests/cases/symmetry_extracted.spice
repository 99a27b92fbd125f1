* ppf8_filter extracted by Magic through signoff (signoff/ppf8.toml), copied from build/signoff/ppf8/netlists, parasitic C lines cut to the first 12
.subckt ppf8_filter vp vn out0 out1 out2 out3 out4 out5 out6 out7 vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X2 net_308_35_43_86 net_310_24_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=9.65
X4 a1_3 vn vss sky130_fd_pr__res_high_po_1p41 l=9.65
X5 b1_4 net_272_44_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X6 net_295_12_43_86 net_293_23_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X7 vss vss vss sky130_fd_pr__res_high_po_1p41 l=9.65
X8 a1_0 vp vss sky130_fd_pr__res_high_po_1p41 l=9.65
X9 net_289_45_60_67 net_291_34_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X10 net_249_76_27_05 net_251_65_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X11 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X12 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X13 net_310_24_60_67 net_308_35_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X14 net_281_89_43_86 net_280_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X15 net_217_63_27_05 net_215_74_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X16 net_223_3_27_05 a2_0 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X17 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X18 a1_0 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X19 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X20 net_283_78_60_67 net_285_67_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X21 net_297_01_60_67 net_295_12_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X22 net_268_66_43_86 net_266_77_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X23 b1_1 net_223_3_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X24 net_228_97_43_86 net_230_86_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X25 a1_2 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X26 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X27 a1_3 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X28 a1_3 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X29 net_280_60_67 net_278_11_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X30 net_232_75_43_86 a2_0 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X31 net_280_27_05 net_278_11_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X32 out5 b1_7 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X33 net_302_68_27_05 net_304_57_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X34 a1_0 vp vss sky130_fd_pr__res_high_po_1p41 l=9.65
X35 net_266_77_27_05 net_264_88_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X36 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X37 a1_3 vn vss sky130_fd_pr__res_high_po_1p41 l=9.65
X38 a2_2 a1_3 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X39 a1_0 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X40 net_312_13_43_86 net_310_24_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X41 net_295_12_43_86 net_297_01_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X42 net_262_99_60_67 a2_2 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X43 net_236_53_27_05 net_238_42_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X44 a1_2 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X45 a1_2 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X46 b1_4 net_272_44_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X47 net_289_45_60_67 a2_3 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X48 net_210_07_27_05 a2_3 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X49 net_306_46_60_67 net_308_35_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X50 a1_2 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X51 net_302_68_60_67 net_304_57_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X52 net_281_89_43_86 net_283_78_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X53 out6 net_289_45_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X54 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X55 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X56 out0 b1_2 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X57 a1_1 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X58 net_236_53_60_67 net_238_42_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X59 net_245_98_43_86 net_244_09_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X60 net_259_21_43_86 a2_1 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X61 net_217_63_27_05 net_219_52_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X62 a1_0 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X63 b1_1 net_232_75_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X64 net_249_76_60_67 a2_2 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X65 net_257_32_60_67 net_255_43_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X66 a1_3 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X67 net_253_54_60_67 net_251_65_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X68 net_266_77_60_67 net_268_66_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X69 net_310_24_27_05 net_308_35_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X70 vss vss vss sky130_fd_pr__res_high_po_1p41 l=9.65
X71 net_293_23_27_05 net_295_12_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X72 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X73 b1_0 net_219_52_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X74 b1_1 net_227_08_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X75 net_232_75_43_86 net_230_86_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X76 net_217_63_60_67 net_215_74_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X77 net_230_86_60_67 net_232_75_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X78 net_249_76_60_67 net_251_65_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X79 net_280_27_05 net_281_89_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X80 a2_3 a1_0 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X81 a1_2 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X82 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X83 vss vss vss sky130_fd_pr__res_high_po_1p41 l=9.65
X84 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X85 a2_2 a1_2 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X86 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X87 a1_1 vp vss sky130_fd_pr__res_high_po_1p41 l=9.65
X88 net_266_77_27_05 net_268_66_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X89 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X90 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X91 a1_0 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X92 net_223_3_27_05 net_225_19_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X93 net_230_86_27_05 net_228_97_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X94 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X95 a1_3 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X96 net_312_13_43_86 a2_3 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X97 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X98 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X99 out5 net_276_22_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X100 b1_1 net_232_75_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X101 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X102 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X103 out4 b1_6 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X104 a2_3 a1_0 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X105 out4 net_262_99_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X106 net_245_98_43_86 a2_1 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X107 a1_0 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X108 net_310_24_27_05 net_312_13_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X109 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X110 net_297_01_27_05 net_295_12_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X111 net_293_23_60_67 net_295_12_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X112 b1_0 net_210_07_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X113 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X114 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X115 net_283_78_27_05 net_281_89_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X116 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X117 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X118 net_289_45_27_05 a2_2 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X119 net_244_09_27_05 net_245_98_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X120 b1_3 net_259_21_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X121 a2_0 a1_1 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X122 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X123 a2_0 a1_0 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X124 a2_3 a1_3 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X125 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X126 a1_0 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X127 b1_6 net_289_45_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X128 net_227_08_27_05 net_225_19_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X129 net_230_86_27_05 net_232_75_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X130 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X131 a1_2 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X132 b1_5 net_276_22_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X133 net_255_43_43_86 net_253_54_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X134 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X135 out3 b1_5 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X136 net_270_55_60_67 net_272_44_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X137 b1_2 net_240_31_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X138 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X139 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X140 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X141 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X142 net_283_78_60_67 net_281_89_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X143 net_297_01_60_67 net_298_9_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X144 net_306_46_60_67 net_304_57_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X145 b1_4 net_262_99_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X146 net_302_68_60_67 a2_0 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X147 net_242_2_43_86 net_244_09_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X148 out3 net_249_76_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X149 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X150 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X151 a2_0 a1_1 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X152 b1_7 net_312_13_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X153 b1_2 net_245_98_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X154 net_253_54_60_67 net_255_43_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X155 b1_7 net_312_13_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X156 net_266_77_60_67 net_264_88_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X157 a1_2 vn vss sky130_fd_pr__res_high_po_1p41 l=9.65
X158 net_276_22_27_05 a2_2 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X159 net_244_09_60_67 net_242_2_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X160 net_276_22_60_67 net_278_11_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X161 vss vss vss sky130_fd_pr__res_high_po_1p41 l=9.65
X162 vss vss vss sky130_fd_pr__res_high_po_1p41 l=9.65
X163 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X164 b1_0 net_213_85_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X165 net_213_85_60_67 net_215_74_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X166 net_230_86_60_67 net_228_97_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X167 net_262_99_27_05 a2_1 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X168 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X169 net_227_08_60_67 net_225_19_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X170 net_240_31_60_67 net_242_2_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X171 b1_2 net_245_98_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X172 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X173 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X174 b1_3 net_259_21_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X175 a1_0 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X176 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X177 b1_6 net_293_23_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X178 net_298_9_43_86 net_297_01_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X179 a1_3 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X180 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X181 net_210_07_60_67 a2_0 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X182 net_268_66_43_86 net_270_55_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X183 net_210_07_27_05 net_211_96_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X184 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X185 net_255_43_43_86 net_257_32_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X186 a1_1 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X187 out2 net_236_53_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X188 net_242_2_43_86 net_240_31_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X189 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X190 a2_3 a1_0 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X191 a1_0 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X192 net_289_45_27_05 net_291_34_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X193 a2_1 a1_2 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X194 net_228_97_43_86 net_227_08_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X195 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X196 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X197 vss vss vss sky130_fd_pr__res_high_po_1p41 l=9.65
X198 a1_1 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X199 net_253_54_27_05 net_255_43_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X200 net_276_22_27_05 net_278_11_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X201 net_240_31_27_05 net_238_42_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X202 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X203 a1_1 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X204 net_213_85_60_67 net_211_96_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X205 net_298_9_43_86 a2_3 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X206 b1_7 net_306_46_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X207 net_262_99_27_05 net_264_88_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X208 net_285_67_43_86 net_283_78_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X209 a1_2 vn vss sky130_fd_pr__res_high_po_1p41 l=9.65
X210 net_244_09_27_05 net_242_2_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X211 net_249_76_27_05 a2_1 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X212 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X213 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X214 a2_1 a1_2 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X215 net_272_44_43_86 net_270_55_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X216 out7 b1_1 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X217 vss vss vss sky130_fd_pr__res_high_po_1p41 l=9.65
X218 a1_1 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X219 net_213_85_27_05 net_211_96_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X220 a1_3 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X221 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X222 b1_3 net_253_54_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X223 a1_3 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X224 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X225 net_259_21_43_86 net_257_32_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X226 a1_1 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X227 net_215_74_43_86 net_213_85_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X228 net_219_52_43_86 a2_0 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X229 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X230 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X231 net_293_23_27_05 net_291_34_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X232 a2_0 a1_1 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X233 a1_1 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X234 net_280_60_67 net_281_89_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X235 net_297_01_27_05 net_298_9_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X236 out2 b1_4 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X237 net_293_23_60_67 net_291_34_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X238 b1_6 net_298_9_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X239 vss vss vss sky130_fd_pr__res_high_po_1p41 l=9.65
X240 net_270_55_27_05 net_268_66_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X241 net_310_24_60_67 net_312_13_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X242 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X243 a1_3 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X244 net_244_09_60_67 net_245_98_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X245 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X246 net_257_32_27_05 net_255_43_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X247 net_276_22_60_67 a2_3 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X248 net_236_53_27_05 a2_0 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X249 net_240_31_27_05 net_242_2_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X250 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X251 b1_5 net_285_67_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X252 out7 net_302_68_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X253 a2_1 a1_1 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X254 net_285_67_43_86 a2_2 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X255 net_308_35_43_86 net_306_46_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X256 a2_2 a1_3 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X257 a1_2 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X258 net_223_3_60_67 net_225_19_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X259 net_240_31_60_67 net_238_42_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X260 net_227_08_27_05 net_228_97_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X261 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X262 net_236_53_60_67 a2_1 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X263 net_270_55_60_67 net_268_66_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X264 net_272_44_43_86 a2_2 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X265 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X266 a1_2 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X267 b1_3 net_249_76_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X268 a1_3 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X269 b1_6 net_298_9_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X270 net_283_78_27_05 net_285_67_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X271 net_306_46_27_05 net_304_57_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X272 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X273 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X274 net_215_74_43_86 net_217_63_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X275 out1 net_223_3_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X276 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X277 out6 b1_0 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X278 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X279 a2_2 a1_3 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X280 net_262_99_60_67 net_264_88_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X281 a1_1 vp vss sky130_fd_pr__res_high_po_1p41 l=9.65
X282 net_270_55_27_05 net_272_44_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X283 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X284 net_227_08_60_67 net_228_97_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X285 net_253_54_27_05 net_251_65_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X286 a1_2 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X287 b1_5 net_280_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X288 net_257_32_27_05 net_259_21_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X289 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X290 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X291 net_257_32_60_67 net_259_21_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X292 net_213_85_27_05 net_215_74_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X293 b1_0 net_219_52_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X294 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X295 b1_7 net_302_68_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X296 net_210_07_60_67 net_211_96_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X297 b1_4 net_266_77_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X298 vss vss vss sky130_fd_pr__res_high_po_1p41 l=9.65
X299 net_223_3_60_67 a2_1 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X300 a2_1 a1_2 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X301 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X302 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X303 out1 b1_3 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X304 a1_1 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X305 net_217_63_60_67 net_219_52_49_02 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X306 b1_2 net_236_53_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X307 out0 net_210_07_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X308 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X309 a1_0 vp sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X310 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X311 net_302_68_27_05 a2_3 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X312 a1_1 vn sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X313 b1_5 net_285_67_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X314 net_306_46_27_05 net_308_35_15_4 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X315 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X316 net_219_52_43_86 net_217_63_32_21 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X317 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
Cw0 a1_0 a1_1 9.987e-16
Cw1 a1_0 a1_2 4.2558e-16
Cw2 a1_0 a1_3 4.2558e-16
Cw3 a1_0 a2_0 2.14167e-15
Cw4 a1_0 a2_1 2.8637e-16
Cw5 a1_0 a2_2 2.8637e-16
Cw6 a1_0 a2_3 1.72418e-14
Cw7 a1_0 b1_2 1.077e-17
Cw8 a1_0 vn 4.7536e-16
Cw9 a1_0 vp 5.51934e-14
Cw10 a1_0 vss 8.79354e-14
Cw11 a1_1 a1_2 9.987e-16
Rfloat0 net_327_95_67_03_m3 0 1e15
.ends ppf8_filter
