* lectrimladder, extracted by Magic
.subckt lectrimladder inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vdd vss
X0 nb nb vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=8u pre_layout=0
X1 pc2 pc2 vdd vdd sg13_hv_pmos ad=12p pd=60u as=12p ps=60u w=40u l=4u pre_layout=0
X2 vss n5p outp outp sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X3 vss n5n outn outn sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X4 n1p cmc1 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X5 vss cmc1 n1n vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X6 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X7 n1p nc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=1.875u l=4u pre_layout=0
X8 xladder_xg_in_x1 inp xladder_xg_in_s1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X9 n1p cmc1 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X10 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X11 n1p nc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=1.875u l=4u pre_layout=0
X12 xladder_xg_s_x1 n1n xladder_xg_s_s1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X13 n1p cmc1 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X14 vss cmc1 n1n vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X15 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X16 n1p nc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=1.875u l=4u pre_layout=0
X17 xladder_xg_21_x1 n2n xladder_xg_21_s1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X18 n2p cmc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X19 vss cmc2 n2n vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X20 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X21 n2p nc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=1.875u l=4u pre_layout=0
X22 xladder_xg_12_x1 n1p xladder_xg_12_s1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X23 n2p cmc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X24 vss cmc2 n2n vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X25 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X26 n2p nc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=1.875u l=4u pre_layout=0
X27 xladder_xg_32_x1 n3n xladder_xg_32_s1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X28 n3p cmc3 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X29 vss cmc3 n3n vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X30 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X31 n3p nc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=1.875u l=4u pre_layout=0
X32 xladder_xg_23_x1 n2p xladder_xg_23_s1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X33 n3p cmc3 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X34 vss cmc3 n3n vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X35 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X36 n3p nc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=1.875u l=4u pre_layout=0
X37 xladder_xg_43_x1 n4n xladder_xg_43_s1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X38 n4p cmc4 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X39 vss cmc4 n4n vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X40 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X41 n4p nc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=1.875u l=4u pre_layout=0
X42 xladder_xg_34_x1 n3p xladder_xg_34_s1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X43 n4p cmc4 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X44 vss cmc4 n4n vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X45 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X46 n4p nc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=1.875u l=4u pre_layout=0
X47 xladder_xg_54_x1 n5n xladder_xg_54_s1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X48 n5p cmc5 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X49 vss cmc5 n5n vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X50 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X51 n5p nc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=1.875u l=4u pre_layout=0
X52 xladder_xg_45_x1 n4p xladder_xg_45_s1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X53 n5p cmc5 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X54 vss cmc5 n5n vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X55 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=13.125u l=4u pre_layout=0
X56 n5p nc2 vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=1.875u l=4u pre_layout=0
X57 xladder_xg_l_x1 n5n xladder_xg_l_s1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.5u pre_layout=0
X58 cmc1 cmc1 vss vss sg13_hv_nmos ad=2.55p pd=15.68u as=2.55p ps=15.68u w=7.5u l=4u pre_layout=0
X59 cmc2 cmc2 vss vss sg13_hv_nmos ad=2.55p pd=15.68u as=2.55p ps=15.68u w=7.5u l=4u pre_layout=0
X60 cmc3 cmc3 vss vss sg13_hv_nmos ad=2.55p pd=15.68u as=2.55p ps=15.68u w=7.5u l=4u pre_layout=0
X61 cmc4 cmc4 vss vss sg13_hv_nmos ad=2.55p pd=15.68u as=2.55p ps=15.68u w=7.5u l=4u pre_layout=0
X62 cmc5 cmc5 vss vss sg13_hv_nmos ad=2.55p pd=15.68u as=2.55p ps=15.68u w=7.5u l=4u pre_layout=0
X63 n1p m1p vss rsil w=1u l=10u
X64 n1n m1n vss rsil w=1u l=10u
X65 n2p m2p vss rsil w=1u l=10u
X66 n2n m2n vss rsil w=1u l=10u
X67 n3p m3p vss rsil w=1u l=10u
X68 n3n m3n vss rsil w=1u l=10u
X69 n4p m4p vss rsil w=1u l=10u
X70 n4n m4n vss rsil w=1u l=10u
X71 n5p m5p vss rsil w=1u l=10u
X72 n5n m5n vss rsil w=1u l=10u
X73 n1p mc2p vss rsil w=1u l=90u
X74 n1n mc2n vss rsil w=1u l=90u
X75 m1p vss cap_cmim w=20u l=20u
X76 m1n vss cap_cmim w=20u l=20u
X77 m2p vss cap_cmim w=20u l=20u
X78 m2n vss cap_cmim w=20u l=20u
X79 m3p vss cap_cmim w=20u l=20u
X80 m3n vss cap_cmim w=20u l=20u
X81 m4p vss cap_cmim w=20u l=20u
X82 m4n vss cap_cmim w=20u l=20u
X83 m5p vss cap_cmim w=20u l=20u
X84 m5n vss cap_cmim w=20u l=20u
X85 m1p vss cap_cmim w=13.09u l=13.09u
X86 m1n vss cap_cmim w=13.09u l=13.09u
X87 mc2p n3p cap_cmim w=20u l=20u
X88 mc2n n3n cap_cmim w=20u l=20u
Cw0 cmc1 vss 1.28083e-14
Cw1 n1p vss 5.1e-14
Cw2 n1n vss 5.1e-14
Cw3 n1p n1n 2.2e-15
Cw4 cmc2 nc2 6.24e-18
.ends lectrimladder
