* cmfb: its output diode, for the tests
.subckt cmfb np nn vcm cmc pc2 vsu vdd vss
XMA2 cmc vcm ta vdd sg13_hv_pmos w=8u l=2u ng=1
XMD cmc cmc vss vss sg13_hv_nmos w=7.5u l=4u ng=1
.ends cmfb
