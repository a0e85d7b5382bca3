* ota: translinear-loop transconductor
.subckt ota inp inn outp outn cmc nb pc2 nc2 ncas pcas vdd vss

* input pair
* M1/M2: 6 uA in 24u/0.5u, gm/ID about 21, so the loop is exact; L=0.5u keeps
* x1's capacitance, and so the excess phase, small (doc/notes/excess-phase.md)
XM1 x1 inp s1 vss sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM2 x2 inn s2 vss sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* R1: 36.9 kOhm, one straight body; R_eq = 2/gm + n R1 = 60 k (doc/notes/body-effect-req.md)
XR1 s1 s2 vss rppd w=1u l=142u b=0
* MS1/MS2: 6 uA at 0.15 A/m in 40u/8u, the 20u/4u W/L (V_DS,sat 0.15 V, what is
* left under the pair at slow and cold) at four times the area for I_C1's match
* (doc/notes/iq-gain-mismatch.md)
XMS1 s1 nb vss vss sg13_hv_nmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMS2 s2 nb vss vss sg13_hv_nmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* translinear loop
* Lo and Hung, "A Wide Tuning Range Gm-C Continuous-Time Analog Filter", Section II
* MLS: 12 uA at 0.5 A/m puts vls and the tail 0.8 V under vdd, room for MT
XMLS vls vls vdd vdd sg13_hv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* M5/M6: 6 uA in 60u/0.5u, weak inversion; L=0.5u, their gates load x1
XM5 x1 x1 vls vdd sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XM6 x2 x2 vls vdd sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
* M3/M4: 4.5 uA in 45u/0.5u, M5's density, so the tail sits at vls
XM3 y1 x1 t vdd sg13_hv_pmos w=45u l=0.5u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u
XM4 y2 x2 t vdd sg13_hv_pmos w=45u l=0.5u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u
* MT: two copies of the dac's 40u/4u master, I_C2 = 2 I_m; L=4u, four times
* the 40u/2u area at its W/L, halves its share of G_I - G_Q (doc/notes/iq-gain-mismatch.md)
XMT t pc2 vdd vdd sg13_hv_pmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* output cascodes
* MC3/MC4: 10u/0.5u for a small capacitance on y1
XMC3 outp pcas y1 vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMC4 outn pcas y2 vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMN3 outp ncas z1 vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMN4 outn ncas z2 vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* output sinks, I_m per side
* MF1/MF2: I_m/8 from nc2, small, so the cmfb's start-up leg out-pulls them
XMF1 z1 nc2 vss vss sg13_hv_nmos w=1.875u l=4u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
XMF2 z2 nc2 vss vss sg13_hv_nmos w=1.875u l=4u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
* MK1/MK2: 1.75 x the cmfb's 7.5u output diode, 0.875 I_m
XMK1 z1 cmc vss vss sg13_hv_nmos w=13.125u l=4u ng=1 as=4.463p ad=4.463p ps=26.93u pd=26.93u
XMK2 z2 cmc vss vss sg13_hv_nmos w=13.125u l=4u ng=1 as=4.463p ad=4.463p ps=26.93u pd=26.93u
.ends ota
