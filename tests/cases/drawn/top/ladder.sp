* ladder: eleven otas, five cmfbs and a few cap_cmim units, for the tests
.subckt ladder inp inn n1p n1n n2p n2n n3p n3n n4p n4n n5p n5n vcm vsu
+ cf1 co1 cf2 co2 cf3 co3 cf4 co4 cf5 co5 nb pc2 nc2 ncas pcas vdd vss
Xg_in inp inn n1p n1n co1 nb pc2 nc2 ncas pcas vdd vss ota
Xg_s n1n n1p n1p n1n co1 nb pc2 nc2 ncas pcas vdd vss ota
Xg_21 n2n n2p n1p n1n co1 nb pc2 nc2 ncas pcas vdd vss ota
Xg_12 n1p n1n n2p n2n co2 nb pc2 nc2 ncas pcas vdd vss ota
Xg_32 n3n n3p n2p n2n co2 nb pc2 nc2 ncas pcas vdd vss ota
Xg_23 n2p n2n n3p n3n co3 nb pc2 nc2 ncas pcas vdd vss ota
Xg_43 n4n n4p n3p n3n co3 nb pc2 nc2 ncas pcas vdd vss ota
Xg_34 n3p n3n n4p n4n co4 nb pc2 nc2 ncas pcas vdd vss ota
Xg_54 n5n n5p n4p n4n co4 nb pc2 nc2 ncas pcas vdd vss ota
Xg_45 n4p n4n n5p n5n co5 nb pc2 nc2 ncas pcas vdd vss ota
Xg_l n5n n5p n5p n5n co5 nb pc2 nc2 ncas pcas vdd vss ota
Xcmfb1 n1p n1n vcm cf1 pc2 vsu vdd vss cmfb
Xcmfb2 n2p n2n vcm cf2 pc2 vsu vdd vss cmfb
Xcmfb3 n3p n3n vcm cf3 pc2 vsu vdd vss cmfb
Xcmfb4 n4p n4n vcm cf4 pc2 vsu vdd vss cmfb
Xcmfb5 n5p n5n vcm cf5 pc2 vsu vdd vss cmfb
XS1p n1p m1p vss rsil w=1u l=10u b=0
XS1n n1n m1n vss rsil w=1u l=10u b=0
XS2p n2p m2p vss rsil w=1u l=10u b=0
XS2n n2n m2n vss rsil w=1u l=10u b=0
XS3p n3p m3p vss rsil w=1u l=10u b=0
XS3n n3n m3n vss rsil w=1u l=10u b=0
XS4p n4p m4p vss rsil w=1u l=10u b=0
XS4n n4n m4n vss rsil w=1u l=10u b=0
XS5p n5p m5p vss rsil w=1u l=10u b=0
XS5n n5n m5n vss rsil w=1u l=10u b=0
XSc2p n1p mc2p vss rsil w=1u l=90u b=0
XSc2n n1n mc2n vss rsil w=1u l=90u b=0
XC1p_1 m1p vss cap_cmim w=20.000u l=20.000u
XC1n_1 m1n vss cap_cmim w=20.000u l=20.000u
XC2p_1 m2p vss cap_cmim w=20.000u l=20.000u
XC2n_1 m2n vss cap_cmim w=20.000u l=20.000u
XC3p_1 m3p vss cap_cmim w=20.000u l=20.000u
XC3n_1 m3n vss cap_cmim w=20.000u l=20.000u
XC4p_1 m4p vss cap_cmim w=20.000u l=20.000u
XC4n_1 m4n vss cap_cmim w=20.000u l=20.000u
XC5p_1 m5p vss cap_cmim w=20.000u l=20.000u
XC5n_1 m5n vss cap_cmim w=20.000u l=20.000u
XC1p_2 m1p vss cap_cmim w=13.090u l=13.090u
XC1n_2 m1n vss cap_cmim w=13.090u l=13.090u
XCc2p_1 mc2p n3p cap_cmim w=20.000u l=20.000u
XCc2n_1 mc2n n3n cap_cmim w=20.000u l=20.000u
.ends ladder
