* bias: mirror tree and common-mode levels
.subckt bias iref nb iu ncas pcas pb vcm vsu rng vdd vss

* A master's fingers are as wide as its copies': the models' narrow-width
* effect turned 1.665u fingers of MN0 into 6% more I_C1 in the otas' 10u
* sinks (doc/notes/bias-mirror-fingers.md). MN0 lies in three two-finger
* islands around MN1 and MN2 (six fingers since L=8u, doc/notes/iq-gain-mismatch.md);
* MP0's fingers end the island of MP1 and MPR.
* Their as/ad/ps/pd are as drawn.

* input stack
* iref enters a cascode diode over the master, so the master's drain and
* every cascoded copy's sit at one V_GS whatever the supply.
XMNC0 iref iref nb vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 0.5 A/m, the density of MN1C
XMN0 nb nb vss vss sg13_hv_nmos w=66.67u l=8u ng=6 as=22.66p ad=12.67p ps=137.4u pd=68.94u $ 10 uA at 0.15 A/m, L=8u as the sinks'; 11.11u fingers, the sinks' are 10u

* PMOS master branch
XMN1 m1 nb vss vss sg13_hv_nmos w=30u l=8u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u $ 4.5 uA copy, L=8u as the nb family's
XMN1C pb iref m1 vss sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ MNC0's density, so m1 sits at nb
XMP0 pb pb vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u $ 0.225 A/m at L=2u, the pb family (pc2's is at L=4u); 10u fingers as the copies'

* dac unit current and its range
* MP1's current divides between two cascodes by their widths. MP1CA always
* feeds iu; MP1CB feeds iu through MSA at rng = 0 and the dump through MSB at
* rng = 1, so I_u is k = WA/(WA + WB) of itself at rng = 1 (plan 9.3).
XMP1 p1 pb vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u $ I_u = 4.5 uA
XMP1CA iu pcas p1 vdd sg13_hv_pmos w=8.5u l=1u ng=2 as=2.89p ad=1.615p ps=18.36u pd=9.26u $ k = 0.42: code 16's edge halves at rng = 1
XMP1CB sb pcas p1 vdd sg13_hv_pmos w=11.5u l=1u ng=2 as=3.91p ad=2.185p ps=24.36u pd=12.26u $ the rest, 1 - k; pcas follows vdd, so p1 does too
XMSA iu rngb sb vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.7 uA at 2.5 V of drive: a few mV; 2u holds its two tracks
XMSB sb rng vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dump to vss; MP1CB stays in saturation

* range control
XMIN rngb rng vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static pin: no current at either level
XMIP rngb rng vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about as strong as MIN

* ncas line
XMP2 ncas pb vdd vdd sg13_hv_pmos w=8.89u l=2u ng=1 as=3.023p ad=3.023p ps=18.46u pd=18.46u $ 2 uA
XMNA ncas ncas vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long and narrow, about 0.5 V over a sink's V_GS

* pcas line
XMPL a a vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the ota's level-shift density at 2 uA
XMPC pcas pcas a vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1u/6u put pcas too low (doc/notes/pcas-level.md)
XMN2 pcas nb vss vss sg13_hv_nmos w=13.33u l=8u ng=2 as=4.532p ad=2.533p ps=28.02u pd=14.09u $ 2 uA, L=8u as the nb family's

* vcm replica of the ota's input side
* vcm is the V_GS of an M1 replica over I R_x. Every ota's pair sources, and
* with them its I_C1 sinks and R1, then sit at I R_x at every supply.
XMPR vcm pb vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u $ 4.5 uA
XM1R vcm vcm sr vss sg13_hv_nmos w=18u l=0.5u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u $ M1's 6u fingers at M1's density
XRX1 sr rx vss rppd w=1u l=136.5u b=0 $ 71 kOhm, 0.32 V at 4.5 uA: the sinks' headroom
XRX2 rx vss vss rppd w=1u l=136.5u b=0

* vsu replica, the cmfbs' start-up threshold
XMPU vsu pb vdd vdd sg13_hv_pmos w=6.67u l=2u ng=1 as=2.268p ad=2.268p ps=14.02u pd=14.02u $ 1.5 uA
XM1S vsu vsu su vss sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one M1 finger at M1's density
XRY su vss vss rppd w=1u l=128u b=0 $ 33 kOhm, 0.05 V at 1.5 uA: vsu about 0.3 V under vcm
.ends bias
