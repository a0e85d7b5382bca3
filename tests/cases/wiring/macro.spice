* lectrimladder, extracted by Magic
.subckt lectrimladder inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vdd vss
Cw0 n1p vss 100e-15
Cw1 xladder_m1p vss 50e-15
Cw2 n1n vss 100e-15
Cw3 xladder_m1n vss 50e-15
Cw4 n2p vss 100e-15
Cw5 xladder_m2p vss 50e-15
Cw6 n2n vss 100e-15
Cw7 xladder_m2n vss 50e-15
Cw8 n3p vss 100e-15
Cw9 xladder_m3p vss 50e-15
Cw10 n3n vss 100e-15
Cw11 xladder_m3n vss 50e-15
Cw12 n4p vss 100e-15
Cw13 xladder_m4p vss 50e-15
Cw14 n4n vss 100e-15
Cw15 xladder_m4n vss 50e-15
Cw16 n5p vss 100e-15
Cw17 xladder_m5p vss 50e-15
Cw18 n5n vss 100e-15
Cw19 xladder_m5n vss 50e-15
Cw20 xladder_mc2p vss 20e-15
Cw21 xladder_mc4p vss 30e-15
Cw22 xladder_mc2n vss 20e-15
Cw23 xladder_mc4n vss 30e-15
Cw24 n1p n1n 5e-15
Cw25 n1p xladder_m1p 7e-15
Cw26 n3p xladder_mc2p 3e-15
Cw27 xladder_xg_in_z1 n1p 2e-15
.ends lectrimladder
* ota, extracted by Magic
.subckt ota inp inn outp outn cmc nb pc2 nc2 ncas pcas vdd vss
Cw0 outp outn 1e-15
.ends ota
* cmfb, extracted by Magic
.subckt cmfb np nn vcm cmc pc2 vsu vdd vss
Cw0 np vss 2e-15
.ends cmfb
* buffer, extracted by Magic
.subckt buffer inp inn outp outn pb vdd vss
.ends buffer
