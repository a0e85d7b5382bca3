* dac: 5-bit binary current-steering trim DAC of lectrimladder (sg13_hv MOS)
*
* I_m = I_u (0.7 + code 0.6/31), code = 16 d4 + 8 d3 + 4 d2 + 2 d1 + d0
*   code 0: 0.700 I_u   code 16: 1.0097 I_u (4.54 uA)   code 31: 1.300 I_u
*
* iu    unit reference I_u = 4.5 uA pushed in by the bias block (PMOS mirror
*       from vdd), taken by the NMOS diode MREF
* ncas  NMOS cascode gate line from the bias block (about 1.2 V at tt)
* d4-d0 static code pins at vdd or vss levels (gates only, no logic)
* pc2   gate line of the I_C2 tails: PMOS master diode MP, carries I_m
*       (ota tails copy 2 x MP: W=20u L=2u ng=2, I_C2 = 2 I_m; cmfb tails 1 x)
* nc2   gate line of the otas' fixed sinks: NMOS diode MN2 at I_m/2
*       (the otas' fixed sinks, W=1.875u L=4u ng=1, copy I_m/8)
*
* Sinks: every sink is an L=4u NMOS finger of the unit width (1.0 um) at the
* diode's density, 0.087 A/m (gm/ID 15.5, VGS 0.63 V, tt), so all ratios are
* set by finger counts: 1 LSB = I_u/51.67 = 87.1 nA. Each sink is cascoded by
* an L=1u NMOS of the same finger width (0.087 A/m, gm/ID about 23): its
* source sits at ncas - VGS_cas (about 0.5 V), so the sink keeps its VDS
* while the steering node moves between its two states.
* Steering: the pair of bit k shares source yk. The signal switch MWk has its
* gate on dk, the dump switch MDk on pc2 = vdd - |VGS_MP| (about vdd - 0.8 V):
* dk = vdd puts the signal gate 0.8 V higher, which in weak inversion leaves
* exp(-0.8/(n U_T)) < 1e-7 of the unit in the dump; dk = vss turns MWk off
* and the dump returns the unit to vdd. The switches carry the same density
* as the sinks, so every bit's yk sits at the same voltage in the same state.
* The total sink current is 1.3 I_u at every code; the code moves only its
* split between pc2 and vdd.
*
* Junction areas: the kit's own finger formulas (end diffusion 0.34 um,
* shared diffusion 0.38 um) written out, so no device runs with zero areas.

.subckt dac d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd vss

* reference diode: I_u = 4.5 uA in 51.67 um -> 0.087 A/m, 52 fingers of
* 0.994 um (the unit finger within 0.7 %)
XMREF iu   iu   vss vss sg13_hv_nmos w=51.67u l=4u ng=52 as=10.12p ad=9.817p ps=74.02u pd=71.43u

* fixed cell, 0.7 I_u = 3.15 uA, always into the master: 36.17 um = 0.7 x 51.67
XMF   sf   iu   vss vss sg13_hv_nmos w=36.17u l=4u ng=36 as=7.174p ad=6.872p ps=52.46u pd=49.85u
* its cascode, same fingers as the sink, L=1u
XMFC  pc2  ncas sf  vss sg13_hv_nmos w=36.17u l=1u ng=36 as=7.174p ad=6.872p ps=52.46u pd=49.85u

* bit 4: 16 LSB = 1.394 uA, 16 unit fingers in each device
XMS4  x4   iu   vss vss sg13_hv_nmos w=16u l=4u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XMC4  y4   ncas x4  vss sg13_hv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XMW4  pc2  d4   y4  vss sg13_hv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XMD4  vdd  pc2  y4  vss sg13_hv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u

* bit 3: 8 LSB = 0.697 uA
XMS3  x3   iu   vss vss sg13_hv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMC3  y3   ncas x3  vss sg13_hv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMW3  pc2  d3   y3  vss sg13_hv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMD3  vdd  pc2  y3  vss sg13_hv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* bit 2: 4 LSB = 0.348 uA
XMS2  x2   iu   vss vss sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMC2  y2   ncas x2  vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMW2  pc2  d2   y2  vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD2  vdd  pc2  y2  vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* bit 1: 2 LSB = 0.174 uA
XMS1  x1   iu   vss vss sg13_hv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMC1  y1   ncas x1  vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMW1  pc2  d1   y1  vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMD1  vdd  pc2  y1  vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* bit 0: 1 LSB = 87.1 nA, one unit finger
XMS0  x0   iu   vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC0  y0   ncas x0  vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW0  pc2  d0   y0  vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD0  vdd  pc2  y0  vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* master: PMOS diode at I_m = 4.54 uA in 20 um, L=2u -> 0.227 A/m, gm/ID
* about 10, |VGS| 0.81 V; the same two 10 um fingers as each ota tail
XMP   pc2  pc2  vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* nc2 line: one 10 um finger of the master (I_m/2) into an NMOS diode of two
* 3.75 um fingers at L=4u (0.30 A/m, gm/ID about 10): each ota's fixed sink,
* 1.875u/4u, copies I_m/8
XMPN  nc2  pc2  vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2  nc2  nc2  vss vss sg13_hv_nmos w=7.5u l=4u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u

.ends dac
