* dac: one copy, for the tests
.subckt dac d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd vss
XMP pc2 pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4
.ends dac
