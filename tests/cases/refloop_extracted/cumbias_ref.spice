* cumbias_ref, extracted by Magic through `signoff extract` from the layout of commit 42b2e3e
.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST
X0 VDD po IOUT_DIST VDD sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X1 VSS r0 g2 VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X2 VDD pg2 pg2 VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X3 pg2 ng2 rp VSS sg13_hv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=4u pre_layout=0
X4 VDD pg1 g2 VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X5 g2 su1b su1b VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X6 po po VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X7 g2 r0 VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X8 net_86_2_n16_43 net_84_72_n36_86 VSS rppd l=20u w=1u
X9 net_92_12_n16_43 net_93_6_n36_86 VSS rppd l=20u w=1u
X10 net_95_08_n16_43 net_96_56_n36_86 VSS rppd l=20u w=1u
X11 net_92_12_n16_43 net_90_64_n36_86 VSS rppd l=20u w=1u
X12 net_95_08_n16_43 net_93_6_n36_86 VSS rppd l=20u w=1u
X13 rp ng2 pg2 VSS sg13_hv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=4u pre_layout=0
X14 net_71_4_n16_43 net_69_92_n36_86 VSS rppd l=20u w=1u
X15 net_77_32_n16_43 net_78_8_n36_86 VSS rppd l=20u w=1u
X16 net_80_28_n16_43 net_81_76_n36_86 VSS rppd l=20u w=1u
X17 net_89_16_n16_43 net_87_68_n36_86 VSS rppd l=20u w=1u
X18 VSS n1 po VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X19 net_77_32_n16_43 net_75_84_n36_86 VSS rppd l=20u w=1u
X20 net_80_28_n16_43 net_78_8_n36_86 VSS rppd l=20u w=1u
X21 net_86_2_n16_43 net_87_68_n36_86 VSS rppd l=20u w=1u
X22 net_89_16_n16_43 net_90_64_n36_86 VSS rppd l=20u w=1u
X23 VSS net_96_56_n36_86 VSS rppd l=20u w=1u
X24 net_74_36_n16_43 net_72_88_n36_86 VSS rppd l=20u w=1u
X25 net_83_24_n16_43 net_84_72_n36_86 VSS rppd l=20u w=1u
X26 VDD pg1 n1 VDD sg13_hv_pmos ad=1.2512p pd=8.04u as=1.2512p ps=8.04u w=3.68u l=4u pre_layout=0
X27 IOUT_AMP po VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X28 net_71_4_n16_43 net_72_88_n36_86 VSS rppd l=20u w=1u
X29 net_74_36_n16_43 net_75_84_n36_86 VSS rppd l=20u w=1u
X30 net_83_24_n16_43 net_81_76_n36_86 VSS rppd l=20u w=1u
X31 net_105_8_n15_58 net_104_32_n37_71 VSS rppd l=21.7u w=1u
X32 r0 net_69_92_n36_86 VSS rppd l=20u w=1u
X33 IOUT_DIST po VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X34 rp net_101_36_n37_71 VSS rppd l=21.7u w=1u
X35 VSS net_107_28_n37_71 VSS rppd l=21.7u w=1u
X36 VSS ng2 ng2 VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X37 net_105_8_n15_58 net_107_28_n37_71 VSS rppd l=21.7u w=1u
X38 net_102_84_n15_58 net_104_32_n37_71 VSS rppd l=21.7u w=1u
X39 VDD pg2 n1 VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X40 VDD po IOUT_AMP VDD sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X41 VDD pg2 ng2 VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X42 VDD po po VDD sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X43 r0 g2 pg1 VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X44 net_102_84_n15_58 net_101_36_n37_71 VSS rppd l=21.7u w=1u
X45 VSS n1 n1 VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X46 VDD pg1 pg1 VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X47 pg2 su2a su2a VDD sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X48 su2a su2b su2b VDD sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X49 pg1 su1a su1a VDD sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X50 su1a su1b su1b VDD sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X51 ng2 su2b su2b VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
Cw0 IOUT_AMP IOUT_DIST 2.3353e-16
Cw1 IOUT_AMP VDD 2.00908e-15
Cw2 IOUT_AMP VSS 9.1305e-16
Cw3 IOUT_AMP po 2.17427e-15
Cw4 IOUT_DIST VDD 1.98805e-15
Cw5 IOUT_DIST VSS 1.31366e-15
Cw6 IOUT_DIST po 1.20637e-15
Cw7 VDD VSS 5.6129e-15
Cw8 VDD g2 1.35329e-15
Cw9 VDD n1 3.92317e-15
Cw10 VDD ng2 1.05012e-15
Cw11 VDD pg1 1.64349e-14
Cw12 VDD pg2 1.40611e-14
Cw13 VDD po 2.67046e-14
Cw14 VDD r0 1.904e-17
Cw15 VDD su1a 6.68724e-15
Cw16 VDD su1b 6.23637e-15
Cw17 VDD su2a 6.83071e-15
Cw18 VDD su2b 6.2379e-15
Cw19 VSS g2 1.03949e-14
Cw20 VSS n1 1.26704e-14
Cw21 VSS net_101_36_n37_28 3.71009e-15
Cw22 VSS net_101_36_n37_71 5.3133e-16
Cw23 VSS net_102_84_n15_58 4.8748e-16
Cw24 VSS net_102_84_n37_28 2.83987e-15
Cw25 VSS net_104_32_n37_28 2.80267e-15
Cw26 VSS net_104_32_n37_71 4.8571e-16
Cw27 VSS net_105_8_n15_58 5.4309e-16
Cw28 VSS net_105_8_n37_28 2.80225e-15
Cw29 VSS net_107_28_n37_28 2.83809e-15
Cw30 VSS net_107_28_n37_71 5.3139e-16
Cw31 VSS net_108_76_n37_28 3.76339e-15
Cw32 VSS net_69_92_n36_43 3.40458e-15
Cw33 VSS net_69_92_n36_86 5.3129e-16
Cw34 VSS net_71_4_n16_43 4.8619e-16
Cw35 VSS net_71_4_n36_43 2.60609e-15
Cw36 VSS net_72_88_n36_43 2.56739e-15
Cw37 VSS net_72_88_n36_86 4.8531e-16
Cw38 VSS net_74_36_n16_43 4.855e-16
Cw39 VSS net_74_36_n36_43 2.55544e-15
Cw40 VSS net_75_84_n36_43 2.55028e-15
Cw41 VSS net_75_84_n36_86 4.85e-16
Cw42 VSS net_77_32_n16_43 4.8528e-16
Cw43 VSS net_77_32_n36_43 2.54267e-15
Cw44 VSS net_78_8_n36_43 2.54191e-15
Cw45 VSS net_78_8_n36_86 4.849e-16
Cw46 VSS net_80_28_n16_43 4.8527e-16
Cw47 VSS net_80_28_n36_43 2.54191e-15
Cw48 VSS net_81_76_n36_43 2.54191e-15
Cw49 VSS net_81_76_n36_86 4.849e-16
Cw50 VSS net_83_24_n16_43 4.8527e-16
Cw51 VSS net_83_24_n36_43 2.54191e-15
Cw52 VSS net_84_72_n36_43 2.54191e-15
Cw53 VSS net_84_72_n36_86 4.849e-16
Cw54 VSS net_86_2_n16_43 4.8527e-16
Cw55 VSS net_86_2_n36_43 2.54191e-15
Cw56 VSS net_87_68_n36_43 2.54191e-15
Cw57 VSS net_87_68_n36_86 4.849e-16
Cw58 VSS net_89_16_n16_43 4.8528e-16
Cw59 VSS net_89_16_n36_43 2.54191e-15
Cw60 VSS net_90_64_n36_43 2.54267e-15
Cw61 VSS net_90_64_n36_86 4.85e-16
Cw62 VSS net_92_12_n16_43 4.8552e-16
Cw63 VSS net_92_12_n36_43 2.55028e-15
Cw64 VSS net_93_6_n36_43 2.55544e-15
Cw65 VSS net_93_6_n36_86 4.8531e-16
Cw66 VSS net_95_08_n16_43 5.4199e-16
Cw67 VSS net_95_08_n36_43 2.56739e-15
Cw68 VSS net_96_56_n36_43 2.60609e-15
Cw69 VSS net_96_56_n36_86 5.2538e-16
Cw70 VSS net_98_04_n36_43 3.34347e-15
Cw71 VSS ng2 2.01666e-14
Cw72 VSS pg1 2.57351e-15
Cw73 VSS pg2 7.29711e-15
Cw74 VSS po 1.32626e-14
Cw75 VSS r0 1.36482e-14
Cw76 VSS rp 3.77201e-15
Cw77 VSS su1a 1.18426e-15
Cw78 VSS su1b 1.03894e-14
Cw79 VSS su2a 1.74581e-15
Cw80 VSS su2b 1.0404e-14
Cw81 g2 n1 3.12846e-15
Cw82 g2 ng2 1.606e-17
Cw83 g2 pg1 2.97283e-15
Cw84 g2 pg2 1.32e-18
Cw85 g2 r0 4.08192e-15
Cw86 g2 su1b 4.9916e-16
Cw87 n1 ng2 1.7929e-16
Cw88 n1 pg1 3.3287e-16
Cw89 n1 pg2 7.3375e-16
Cw90 n1 po 7.382e-15
Cw91 n1 r0 1.7177e-16
Cw92 n1 rp 6.8728e-16
Cw93 n1 su1a 2.56691e-15
Cw94 n1 su1b 3.19996e-15
Cw95 n1 su2b 5.3991e-15
Cw96 net_101_36_n37_28 net_101_36_n37_71 6.954e-17
Cw97 net_101_36_n37_28 net_102_84_n37_28 5.5297e-16
Cw98 net_101_36_n37_28 net_96_56_n36_86 3.28e-18
Cw99 net_101_36_n37_28 net_98_04_n36_43 5.097e-17
Cw100 net_101_36_n37_28 rp 7.22e-17
Cw101 net_101_36_n37_71 net_102_84_n37_28 6.954e-17
Cw102 net_101_36_n37_71 net_104_32_n37_71 5.574e-17
Cw103 net_102_84_n15_58 net_102_84_n37_28 6.954e-17
Cw104 net_102_84_n15_58 net_104_32_n37_28 6.954e-17
Cw105 net_102_84_n15_58 net_105_8_n15_58 5.574e-17
Cw106 net_102_84_n15_58 rp 5.58e-17
Cw107 net_102_84_n37_28 net_104_32_n37_28 5.5297e-16
Cw108 net_104_32_n37_28 net_104_32_n37_71 6.954e-17
Cw109 net_104_32_n37_28 net_105_8_n37_28 5.5297e-16
Cw110 net_104_32_n37_71 net_105_8_n37_28 6.954e-17
Cw111 net_104_32_n37_71 net_107_28_n37_71 5.574e-17
Cw112 net_105_8_n15_58 net_105_8_n37_28 6.954e-17
Cw113 net_105_8_n15_58 net_107_28_n37_28 6.954e-17
Cw114 net_105_8_n37_28 net_107_28_n37_28 5.5297e-16
Cw115 net_107_28_n37_28 net_107_28_n37_71 6.954e-17
Cw116 net_107_28_n37_28 net_108_76_n37_28 5.5297e-16
Cw117 net_107_28_n37_71 net_108_76_n37_28 6.954e-17
Cw118 net_69_92_n36_43 net_69_92_n36_86 6.954e-17
Cw119 net_69_92_n36_43 net_71_4_n36_43 5.0965e-16
Cw120 net_69_92_n36_43 r0 6.736e-17
Cw121 net_69_92_n36_43 rp 4.48e-18
Cw122 net_69_92_n36_86 net_71_4_n36_43 6.954e-17
Cw123 net_69_92_n36_86 net_72_88_n36_86 5.574e-17
Cw124 net_71_4_n16_43 net_71_4_n36_43 6.954e-17
Cw125 net_71_4_n16_43 net_72_88_n36_43 6.954e-17
Cw126 net_71_4_n16_43 net_74_36_n16_43 5.574e-17
Cw127 net_71_4_n16_43 r0 5.58e-17
Cw128 net_71_4_n16_43 rp 2.19e-18
Cw129 net_71_4_n36_43 net_72_88_n36_43 5.0965e-16
Cw130 net_71_4_n36_43 rp 4.48e-18
Cw131 net_72_88_n36_43 net_72_88_n36_86 6.954e-17
Cw132 net_72_88_n36_43 net_74_36_n36_43 5.0965e-16
Cw133 net_72_88_n36_43 rp 4.48e-18
Cw134 net_72_88_n36_86 net_74_36_n36_43 6.954e-17
Cw135 net_72_88_n36_86 net_75_84_n36_86 5.574e-17
Cw136 net_74_36_n16_43 net_74_36_n36_43 6.954e-17
Cw137 net_74_36_n16_43 net_75_84_n36_43 6.954e-17
Cw138 net_74_36_n16_43 net_77_32_n16_43 5.574e-17
Cw139 net_74_36_n16_43 rp 2.19e-18
Cw140 net_74_36_n36_43 net_75_84_n36_43 5.0965e-16
Cw141 net_74_36_n36_43 rp 4.48e-18
Cw142 net_75_84_n36_43 net_75_84_n36_86 6.954e-17
Cw143 net_75_84_n36_43 net_77_32_n36_43 5.0965e-16
Cw144 net_75_84_n36_43 rp 4.48e-18
Cw145 net_75_84_n36_86 net_77_32_n36_43 6.954e-17
Cw146 net_75_84_n36_86 net_78_8_n36_86 5.574e-17
Cw147 net_77_32_n16_43 net_77_32_n36_43 6.954e-17
Cw148 net_77_32_n16_43 net_78_8_n36_43 6.954e-17
Cw149 net_77_32_n16_43 net_80_28_n16_43 5.574e-17
Cw150 net_77_32_n16_43 rp 2.19e-18
Cw151 net_77_32_n36_43 net_78_8_n36_43 5.0965e-16
Cw152 net_77_32_n36_43 rp 4.48e-18
Cw153 net_78_8_n36_43 net_78_8_n36_86 6.954e-17
Cw154 net_78_8_n36_43 net_80_28_n36_43 5.0965e-16
Cw155 net_78_8_n36_43 rp 4.48e-18
Cw156 net_78_8_n36_86 net_80_28_n36_43 6.954e-17
Cw157 net_78_8_n36_86 net_81_76_n36_86 5.574e-17
Cw158 net_80_28_n16_43 net_80_28_n36_43 6.954e-17
Cw159 net_80_28_n16_43 net_81_76_n36_43 6.954e-17
Cw160 net_80_28_n16_43 net_83_24_n16_43 5.574e-17
Cw161 net_80_28_n16_43 rp 2.19e-18
Cw162 net_80_28_n36_43 net_81_76_n36_43 5.0965e-16
Cw163 net_80_28_n36_43 rp 4.48e-18
Cw164 net_81_76_n36_43 net_81_76_n36_86 6.954e-17
Cw165 net_81_76_n36_43 net_83_24_n36_43 5.0965e-16
Cw166 net_81_76_n36_43 rp 4.48e-18
Cw167 net_81_76_n36_86 net_83_24_n36_43 6.954e-17
Cw168 net_81_76_n36_86 net_84_72_n36_86 5.574e-17
Cw169 net_83_24_n16_43 net_83_24_n36_43 6.954e-17
Cw170 net_83_24_n16_43 net_84_72_n36_43 6.954e-17
Cw171 net_83_24_n16_43 net_86_2_n16_43 5.574e-17
Cw172 net_83_24_n16_43 rp 2.19e-18
Cw173 net_83_24_n36_43 net_84_72_n36_43 5.0965e-16
Cw174 net_83_24_n36_43 rp 4.48e-18
Cw175 net_84_72_n36_43 net_84_72_n36_86 6.954e-17
Cw176 net_84_72_n36_43 net_86_2_n36_43 5.0965e-16
Cw177 net_84_72_n36_43 rp 4.48e-18
Cw178 net_84_72_n36_86 net_86_2_n36_43 6.954e-17
Cw179 net_84_72_n36_86 net_87_68_n36_86 5.574e-17
Cw180 net_86_2_n16_43 net_86_2_n36_43 6.954e-17
Cw181 net_86_2_n16_43 net_87_68_n36_43 6.954e-17
Cw182 net_86_2_n16_43 net_89_16_n16_43 5.574e-17
Cw183 net_86_2_n16_43 rp 2.19e-18
Cw184 net_86_2_n36_43 net_87_68_n36_43 5.0965e-16
Cw185 net_86_2_n36_43 rp 4.48e-18
Cw186 net_87_68_n36_43 net_87_68_n36_86 6.954e-17
Cw187 net_87_68_n36_43 net_89_16_n36_43 5.0965e-16
Cw188 net_87_68_n36_43 rp 4.48e-18
Cw189 net_87_68_n36_86 net_89_16_n36_43 6.954e-17
Cw190 net_87_68_n36_86 net_90_64_n36_86 5.574e-17
Cw191 net_89_16_n16_43 net_89_16_n36_43 6.954e-17
Cw192 net_89_16_n16_43 net_90_64_n36_43 6.954e-17
Cw193 net_89_16_n16_43 net_92_12_n16_43 5.574e-17
Cw194 net_89_16_n16_43 rp 2.19e-18
Cw195 net_89_16_n36_43 net_90_64_n36_43 5.0965e-16
Cw196 net_89_16_n36_43 rp 4.48e-18
Cw197 net_90_64_n36_43 net_90_64_n36_86 6.954e-17
Cw198 net_90_64_n36_43 net_92_12_n36_43 5.0965e-16
Cw199 net_90_64_n36_43 rp 4.48e-18
Cw200 net_90_64_n36_86 net_92_12_n36_43 6.954e-17
Cw201 net_90_64_n36_86 net_93_6_n36_86 5.574e-17
Cw202 net_92_12_n16_43 net_92_12_n36_43 6.954e-17
Cw203 net_92_12_n16_43 net_93_6_n36_43 6.954e-17
Cw204 net_92_12_n16_43 net_95_08_n16_43 5.574e-17
Cw205 net_92_12_n16_43 rp 2.19e-18
Cw206 net_92_12_n36_43 net_93_6_n36_43 5.0965e-16
Cw207 net_92_12_n36_43 rp 4.48e-18
Cw208 net_93_6_n36_43 net_93_6_n36_86 6.954e-17
Cw209 net_93_6_n36_43 net_95_08_n36_43 5.0965e-16
Cw210 net_93_6_n36_43 rp 4.48e-18
Cw211 net_93_6_n36_86 net_95_08_n36_43 6.954e-17
Cw212 net_93_6_n36_86 net_96_56_n36_86 5.574e-17
Cw213 net_95_08_n16_43 net_95_08_n36_43 6.954e-17
Cw214 net_95_08_n16_43 net_96_56_n36_43 6.954e-17
Cw215 net_95_08_n16_43 rp 2.19e-18
Cw216 net_95_08_n36_43 net_96_56_n36_43 5.0965e-16
Cw217 net_95_08_n36_43 rp 4.48e-18
Cw218 net_96_56_n36_43 net_96_56_n36_86 6.954e-17
Cw219 net_96_56_n36_43 net_98_04_n36_43 5.0965e-16
Cw220 net_96_56_n36_43 rp 4.48e-18
Cw221 net_96_56_n36_86 net_98_04_n36_43 6.954e-17
Cw222 net_98_04_n36_43 rp 4.48e-18
Cw223 ng2 pg1 2.34e-18
Cw224 ng2 pg2 1.43312e-14
Cw225 ng2 po 1.52e-18
Cw226 ng2 r0 2.7974e-16
Cw227 ng2 rp 1.83855e-15
Cw228 ng2 su1a 2.468e-16
Cw229 ng2 su1b 9.09571e-15
Cw230 ng2 su2b 2.0124e-16
Cw231 pg1 pg2 1.81e-18
Cw232 pg1 r0 1.48e-16
Cw233 pg1 su1a 1.8163e-16
Cw234 pg1 su1b 1.973e-17
Cw235 pg1 su2b 1.25e-18
Cw236 pg2 po 3.73e-18
Cw237 pg2 r0 7.12e-17
Cw238 pg2 rp 8.3721e-16
Cw239 pg2 su1a 1.49e-18
Cw240 pg2 su1b 5.4e-18
Cw241 pg2 su2a 1.36634e-15
Cw242 pg2 su2b 6.83843e-15
Cw243 po r0 3.581e-17
Cw244 po rp 3.69e-17
Cw245 po su2a 3.0076e-16
Cw246 po su2b 1.23489e-14
Cw247 r0 rp 8.064e-17
Cw248 r0 su1b 8.58e-17
Cw249 r0 su2b 9.081e-17
Cw250 rp su2b 1.35931e-15
Cw251 su1a su1b 2.09049e-15
Cw252 su1b su2b 1.54e-18
Cw253 su2a su2b 2.11535e-15
Rfloat0 net_101_36_n37_28 0 1e15
Rfloat1 net_102_84_n37_28 0 1e15
Rfloat2 net_104_32_n37_28 0 1e15
Rfloat3 net_105_8_n37_28 0 1e15
Rfloat4 net_107_28_n37_28 0 1e15
Rfloat5 net_108_76_n37_28 0 1e15
Rfloat6 net_69_92_n36_43 0 1e15
Rfloat7 net_71_4_n36_43 0 1e15
Rfloat8 net_72_88_n36_43 0 1e15
Rfloat9 net_74_36_n36_43 0 1e15
Rfloat10 net_75_84_n36_43 0 1e15
Rfloat11 net_77_32_n36_43 0 1e15
Rfloat12 net_78_8_n36_43 0 1e15
Rfloat13 net_80_28_n36_43 0 1e15
Rfloat14 net_81_76_n36_43 0 1e15
Rfloat15 net_83_24_n36_43 0 1e15
Rfloat16 net_84_72_n36_43 0 1e15
Rfloat17 net_86_2_n36_43 0 1e15
Rfloat18 net_87_68_n36_43 0 1e15
Rfloat19 net_89_16_n36_43 0 1e15
Rfloat20 net_90_64_n36_43 0 1e15
Rfloat21 net_92_12_n36_43 0 1e15
Rfloat22 net_93_6_n36_43 0 1e15
Rfloat23 net_95_08_n36_43 0 1e15
Rfloat24 net_96_56_n36_43 0 1e15
Rfloat25 net_98_04_n36_43 0 1e15
.ends cumbias_ref
