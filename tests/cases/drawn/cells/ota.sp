* ota: the sinks of cells/ota.sp, for the tests
.subckt ota inp inn outp outn cmc nb pc2 nc2 ncas pcas vdd vss
XM1 x1 inp s1 vss sg13_hv_nmos w=24u l=0.5u ng=4
XM2 x2 inn s2 vss sg13_hv_nmos w=24u l=0.5u ng=4
XMF1 outp nc2 vss vss sg13_hv_nmos w=1.875u l=4u ng=1
XMF2 outn nc2 vss vss sg13_hv_nmos w=1.875u l=4u ng=1
XMK1 outp cmc vss vss sg13_hv_nmos w=13.125u l=4u ng=1
XMK2 outn cmc vss vss sg13_hv_nmos w=13.125u l=4u ng=1
.ends ota
