# Sizing the ota

The ota is the translinear-loop transconductor of Lo and Hung, "A Wide Tuning
Range Gm-C Continuous-Time Analog Filter" (IEEE TCAS-I, 2007), Section II. A
weak-inversion NMOS pair M1/M2 with the rppd R1 between its sources turns the
input voltage into a current swing i = v_in/R_eq on top of I_C1 per side. The
PMOS diodes M5/M6 carry I_C1 + i and I_C1 - i. The PMOS output pair M3/M4
shares their gates and a tail I_C2, and the weak-inversion loop
V_SG5 - V_SG3 + V_SG4 - V_SG6 = 0 gives I3/I4 = I5/I6, so

    I_D3 - I_D4 = I_C2 i / I_C1,    Gm = I_C2 / (I_C1 R_eq)

I_C2 comes from the dac through pc2, so the trim code moves Gm and with it the
filter's edge. Gm is counted on the differential output current, so each side
carries Gm v/2.

The pair's bulk is the substrate, so its sources see gm + gmb = n gm, and
R_eq = 2/gm + n R1 with n about 1.23 (doc/notes/body-effect-req.md).

## Operating point

At tt, 3.3 V and code 16 the design values are:

| quantity | value |
|---|---|
| I_C1 per side | 6 uA |
| I_C2 | 9.09 uA |
| R_eq | 2/gm (about 15 k) + n R1 (45 k) = 60 k |
| Gm | 25 uS |
| linear range V_L = I_C1 R_eq | 0.36 V |
| current from vdd, 2 I_C1 + I_C2 | 21 uA |

## Device sizes

The sizes were read from the gm/ID tables that tools/gmid.py writes from
benches/blocks/gmid.sp at tt.

The input pair and the diodes M5/M6 run in weak inversion (gm/ID about 21 and
20), so the translinear loop holds. Their length is 0.5 um because the gates
of M5 and M3 and the drains of M1 make up most of the capacitance on x1, and
the pole there is the ota's excess phase. At L = 1 um the ota lagged 0.82
degrees at 1 MHz, at 0.5 um 0.62 degrees (doc/notes/excess-phase.md). The
flicker noise this adds keeps the macro's total at 208 uVrms
(benches/noise.sp, tt).

The I_C1 sinks run at 0.30 A/m with L = 4 um (gm/ID 10). Their V_DS,sat of
about 0.15 V is what is left under the pair's sources at slow and cold.

The level-shift diode MLS carries 2 I_C1 = 12 uA at 0.5 A/m (L = 1 um, gm/ID
about 9.5). It sets vls, and so the tail node, 0.8 V under vdd, which leaves
the I_C2 tail MT its room. M3/M4 run at the density of M5/M6 (I_C2/2 = 4.5 uA
in 45u/0.5u), so the tail sits at vls. MT is two copies of the dac's 20u/2u
master diode, so I_C2 = 2 I_m.

The PMOS cascodes MC3/MC4 carry 4.5 uA in 10u/0.5u, which keeps the
capacitance on y1 small. The line pcas holds the drains of M3/M4 about 0.35 V
under the tail. The output conductance is 6 nS per side at tt
(benches/blocks/node_caps.sp), which keeps the loss d of every node under
0.001 against a budget of 0.004. The NMOS cascodes MN3/MN4 carry 4.5 uA in
10u/1u.

Each output sink carries I_C2/2 = I_m and has two parts:

| part | size | current | why |
|---|---|---|---|
| fixed, MF1/MF2 (nc2) | 1.875u/4u | I_m/8 | a quarter of the dac's 7.5u nc2 diode, so it follows the code; at most a third of the sink may be fixed, and a small part lets the cmfb's start-up leg out-pull it |
| controlled, MK1/MK2 (cmc) | 13.125u/4u | 0.875 I_m | 1.75 times the cmfb's 7.5u output diode, which carries I_m/2 at balance |
