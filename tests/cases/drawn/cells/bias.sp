* bias: one mirror, for the tests
.subckt bias iref nb iu ncas pcas pb vcm vsu rng vdd vss
XMN0 nb nb vss vss sg13_hv_nmos w=10u l=8u ng=1
.ends bias
