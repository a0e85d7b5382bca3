* dac: 5-bit current-steering trim DAC
.subckt dac d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd vss

* reference diode
XMREF iu   iu   vss vss sg13_hv_nmos w=52u l=4u ng=52 as=10.18p ad=9.88p ps=74.36u pd=71.76u $ I_u at 0.087 A/m, 52 unit fingers (R19)

* fixed cell, always into the master
XMF   sf   iu   vss vss sg13_hv_nmos w=36u l=4u ng=36 as=7.14p ad=6.84p ps=52.28u pd=49.68u $ 36 unit fingers, 36/52 I_u = 3.12 uA (R19)
XMFC  pc2  ncas sf  vss sg13_hv_nmos w=36u l=1u ng=36 as=7.14p ad=6.84p ps=52.28u pd=49.68u $ the sink's fingers at L=1u

* bit 4
* Each bit's dump switch MDk has its gate on pc2, about 0.8 V under a high dk,
* so in weak inversion less than 1e-7 of the unit leaks into the dump.
XMS4  x4   iu   vss vss sg13_hv_nmos w=16u l=4u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u $ 16 LSB = 1.385 uA
XMC4  y4   ncas x4  vss sg13_hv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XMW4  pc2  d4   y4  vss sg13_hv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XMD4  vdd  pc2  y4  vss sg13_hv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u

* bit 3
XMS3  x3   iu   vss vss sg13_hv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ 8 LSB = 0.692 uA
XMC3  y3   ncas x3  vss sg13_hv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMW3  pc2  d3   y3  vss sg13_hv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMD3  vdd  pc2  y3  vss sg13_hv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* bit 2
XMS2  x2   iu   vss vss sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 LSB = 0.346 uA
XMC2  y2   ncas x2  vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMW2  pc2  d2   y2  vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD2  vdd  pc2  y2  vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* bit 1
XMS1  x1   iu   vss vss sg13_hv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 2 LSB = 0.173 uA
XMC1  y1   ncas x1  vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMW1  pc2  d1   y1  vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMD1  vdd  pc2  y1  vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* bit 0
XMS0  x0   iu   vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 LSB = I_u/52 = 86.5 nA, one unit finger
XMC0  y0   ncas x0  vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW0  pc2  d0   y0  vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD0  vdd  pc2  y0  vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* master
XMP   pc2  pc2  vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ I_m at 0.113 A/m, L=4u as the pc2 family's (doc/notes/iq-gain-mismatch.md); an ota tail's four 10u fingers

* nc2 line
XMPN  nc2  pc2  vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ two master fingers at L=4u, I_m/2
XMN2  nc2  nc2  vss vss sg13_hv_nmos w=7.5u l=4u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u $ 0.30 A/m; an ota's 1.875u/4u fixed sink copies I_m/8

.ends dac
