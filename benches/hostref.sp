* hostref: the host's 10 uA reference into iref
* The host pushes iref from a PMOS mirror on vdd, so iref never rises over
* vdd during a ramp. The mirror's input is an NMOS copy of a 10 uA diode on the
* host's own 3.3 V, which loses its current when vdd leaves it no headroom.
.subckt hostref iref vdd vss

* host side
VHOST h vss 3.3
IHOST h g 10u
XMH1 g g vss vss sg13_hv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ long, for its output resistance
XMH2 p g vss vss sg13_hv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS mirror on vdd
XMH3 p p vdd vdd sg13_hv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ long, for its output resistance
XMH4 iref p vdd vdd sg13_hv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
.ends hostref
