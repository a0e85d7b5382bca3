* ota: translinear-loop linearized transconductor (the ladder's only active cell)
*
* Lo and Hung, "A Wide Tuning Range Gm-C Continuous-Time Analog Filter",
* IEEE TCAS-I 2007, Section II. A weak-inversion NMOS pair M1/M2 with an rppd R1
* between its sources turns v_in into a current swing i = v_in/R_eq on top of
* I_C1 per side (R_eq = R1 + the pair's 2/gm). PMOS diodes M5/M6 carry
* I_C1 +- i; the PMOS output pair M3/M4 shares their gates and a tail I_C2, so
* the weak-inversion loop V_SG5 - V_SG3 + V_SG4 - V_SG6 = 0 gives
* I3/I4 = I5/I6 and
*     I_D3 - I_D4 = I_C2 * i / I_C1,   Gm = I_C2 / (I_C1 * R_eq).
* I_C2 comes from the dac (pc2), so the code moves Gm and the edge.
* Gm is counted on the differential output current: each side carries Gm*v/2.
*
* First numbers (tt, 3.3 V, code 16): I_C1 = 6 uA per side, I_C2 = 9.09 uA,
* R_eq = 45 k + 2/gm1 (about 15 k) = 60 k, Gm = 25 uS, V_L = I_C1 R_eq = 0.36 V.
* Current from vdd: 2 I_C1 + I_C2 = 21 uA.
*
* Ports: inp inn  - input (gates of M1/M2), common mode vcm
*        outp outn - output currents (cascoded; +Gm from inp to outp)
*        cmc       - gate of the controlled output sinks, from the node's cmfb
*        nb        - NMOS sink line from bias (L=4u, 0.30 A/m: I_C1 sinks)
*        pc2       - PMOS tail line from the dac (L=2u, 20u carries I_m)
*        nc2       - NMOS line from the dac that follows the code (L=4u, 7.5u carries I_m/2)
*        ncas pcas - cascode gate lines from bias
*        vdd vss
* Sizes cite the gm/ID tables of benches/blocks/gmid.sp (tools/gmid.py), tt.
.subckt ota inp inn outp outn cmc nb pc2 nc2 ncas pcas vdd vss
* --- input side: weak-inversion pair with its degeneration resistor
* M1/M2: 6 uA in 24u/0.5u (W/L 48: gm/ID about 21, weak inversion, so the loop
* is exact). L=0.5u keeps their drain capacitance on x1 small: at L=1u the ota
* lagged 0.82 degrees at 1 MHz, at 0.5u 0.62 (doc/notes/excess-phase.md); the
* flicker noise this adds keeps the total at 208 uVrms (benches/noise.sp, tt).
XM1 x1 inp s1 vss sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM2 x2 inn s2 vss sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* R1: 36.9 kOhm of rppd (142 squares at w=1u), one straight body. The pair's bulk
* is the substrate, so its sources see gm + gmb = n gm and R_eq = 2/gm + n R1
* (n about 1.23): 15 k + 45 k = 60 k, V_L = 0.36 V (doc/notes/body-effect-req.md).
XR1 s1 s2 vss rppd w=1u l=142u b=0
* I_C1 sinks: 6 uA each at 0.30 A/m, L=4u (gm/ID 10: V_DS,sat about 0.15 V, which
* is what is left under the pair's sources at slow and cold).
XMS1 s1 nb vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMS2 s2 nb vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* --- translinear loop
* MLS: the common level-shift diode under vdd (2 I_C1 = 12 uA, 0.5 A/m at L=1u, gm/ID
* about 9.5): it sets vls, and so the tail node, 0.8 V under vdd, which leaves
* the I_C2 tail its room (R6, architecture section 4).
XMLS vls vls vdd vdd sg13_hv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* M5/M6: diode loads, I_C1 in 60u/0.5u (W/L 120, gm/ID about 20: weak inversion
* for the loop). L=0.5u: the gates of M5 and M3 are most of x1's capacitance,
* whose pole is the ota's excess phase.
XM5 x1 x1 vls vdd sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XM6 x2 x2 vls vdd sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
* M3/M4: output pair at the same density as M5/M6 (I_C2/2 = 4.5 uA in 45u/0.5u),
* so the tail sits at vls.
XM3 y1 x1 t vdd sg13_hv_pmos w=45u l=0.5u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u
XM4 y2 x2 t vdd sg13_hv_pmos w=45u l=0.5u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u
* MT: the I_C2 tail, two copies of the dac's master diode (20u/2u each): I_C2 = 2 I_m.
XMT t pc2 vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* --- output cascodes (loss budget d <= 0.004, R7)
* MC3/MC4: PMOS cascodes, 4.5 uA in 10u/0.5u (small source capacitance on y1);
* gate line pcas holds M3/M4 drains about 0.35 V under the tail. Output
* conductance 6 nS per side at tt (benches/blocks/node_caps.sp): loss d under
* 0.001 at every node against the 0.004 budget (R7).
XMC3 outp pcas y1 vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMC4 outn pcas y2 vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* MN3/MN4: NMOS cascodes over the sinks, 4.5 uA in 10u/1u.
XMN3 outp ncas z1 vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMN4 outn ncas z2 vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* --- output sinks, I_C2/2 = I_m per side
* MF: the fixed part from the dac's nc2 line, so it follows the code (R5):
* 1.875u/4u copies a quarter of the 7.5u diode, I_m/8, an eighth of I_C2/2
* (R6: at most a third); small, so the cmfb's start-up leg out-pulls it.
XMF1 z1 nc2 vss vss sg13_hv_nmos w=1.875u l=4u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
XMF2 z2 nc2 vss vss sg13_hv_nmos w=1.875u l=4u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
* MK: the part the cmfb controls: 13.125u/4u is 1.75 x the cmfb's 7.5u output
* diode, which carries I_m/2 at balance: 0.875 I_m.
XMK1 z1 cmc vss vss sg13_hv_nmos w=13.125u l=4u ng=1 as=4.463p ad=4.463p ps=26.93u pd=26.93u
XMK2 z2 cmc vss vss sg13_hv_nmos w=13.125u l=4u ng=1 as=4.463p ad=4.463p ps=26.93u pd=26.93u
.ends ota
