* bias: mirror tree and common-mode levels
.subckt bias iref nb iu ncas pcas pb vcm vsu vdd vss

* The mirror's MN0, MN1 and MN2 are one array of 1.665u/4u unit fingers
* (20 : 9 : 4), and the PMOS family MP0, MP1, MPR, MP2 and MPU one of
* 2.22u/2u fingers (9 : 9 : 9 : 4 : 3). Their as/ad/ps/pd are as drawn:
* interleaved fingers share their source columns.

* input stack
* iref enters a cascode diode over the master, so the master's drain and
* every cascoded copy's sit at one V_GS whatever the supply.
XMNC0 iref iref nb vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 0.5 A/m, the density of MN1C
XMN0 nb nb vss vss sg13_hv_nmos w=33.3u l=4u ng=20 as=6.577p ad=6.327p ps=42.87u pd=40.9u $ 10 uA at 0.30 A/m, the otas' I_C1 sink density

* PMOS master branch
XMN1 m1 nb vss vss sg13_hv_nmos w=14.985u l=4u ng=9 as=2.847p ad=3.097p ps=18.41u pd=20.37u $ 4.5 uA copy
XMN1C pb iref m1 vss sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ MNC0's density, so m1 sits at nb
XMP0 pb pb vdd vdd sg13_hv_pmos w=19.98u l=2u ng=9 as=3.796p ad=4.129p ps=23.4u pd=25.92u $ 0.225 A/m at L=2u, the pc2 and pb family

* dac unit current
XMP1 p1 pb vdd vdd sg13_hv_pmos w=19.98u l=2u ng=9 as=3.796p ad=4.129p ps=23.4u pd=25.92u $ I_u = 4.5 uA
XMP1C iu pcas p1 vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ pcas follows vdd, so p1 does too

* ncas line
XMP2 ncas pb vdd vdd sg13_hv_pmos w=8.88u l=2u ng=4 as=1.687p ad=1.687p ps=10.4u pd=10.4u $ 2 uA
XMNA ncas ncas vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long and narrow, about 0.5 V over a sink's V_GS

* pcas line
XMPL a a vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the ota's level-shift density at 2 uA
XMPC pcas pcas a vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1u/6u put pcas too low (doc/notes/pcas-level.md)
XMN2 pcas nb vss vss sg13_hv_nmos w=6.66u l=4u ng=4 as=1.265p ad=1.265p ps=8.18u pd=8.18u $ 2 uA

* vcm replica of the ota's input side
* vcm is the V_GS of an M1 replica over I R_x. Every ota's pair sources, and
* with them its I_C1 sinks and R1, then sit at I R_x at every supply.
XMPR vcm pb vdd vdd sg13_hv_pmos w=19.98u l=2u ng=9 as=3.796p ad=4.129p ps=23.4u pd=25.92u $ 4.5 uA
XM1R vcm vcm sr vss sg13_hv_nmos w=18u l=0.5u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u $ M1's 6u fingers at M1's density
XRX1 sr rx vss rppd w=1u l=136.5u b=0 $ 71 kOhm, 0.32 V at 4.5 uA: the sinks' headroom
XRX2 rx vss vss rppd w=1u l=136.5u b=0

* vsu replica, the cmfbs' start-up threshold
XMPU vsu pb vdd vdd sg13_hv_pmos w=6.66u l=2u ng=3 as=1.265p ad=1.598p ps=7.8u pd=10.32u $ 1.5 uA
XM1S vsu vsu su vss sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one M1 finger at M1's density
XRY su vss vss rppd w=1u l=128u b=0 $ 33 kOhm, 0.05 V at 1.5 uA: vsu about 0.3 V under vcm
.ends bias
