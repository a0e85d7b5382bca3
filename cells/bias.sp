* bias: the macro's one mirror tree, from the bench's 10 uA reference
*
* iref is pushed into MN0 (the NMOS master, a diode), so the iref net is itself
* the line of every NMOS sink at 0.30 A/m, L=4u (the otas' I_C1 sinks: 20u carries
* 6.0 uA; the core calls it nb). An NMOS copy feeds the PMOS master MP0 (line pb),
* and PMOS copies of that give the dac its unit current iu and the cascode
* branches their currents. The pb branch is not cascoded on purpose: its cascode
* would need ncas, which needs pb, and that loop has a stable dead state.
*   ncas: NMOS cascode line; a long NMOS diode at high density sits about
*         0.5 V above a sink's V_GS, so cascoded sinks keep 0.35-0.45 V.
*   pcas: PMOS cascode line of the otas; a replica of the ota's level-shift
*         diode (same density) then a narrow PMOS diode, so pcas tracks vls and
*         holds M3/M4 drains about 0.35 V under their tail (0.29 V at slow).
*   vcm, vsu: a string of twelve equal rhigh units across the supply:
*         vcm = 5/12 vdd, vsu = 4/12 vdd (the cmfb start-up threshold, 0.27 V
*         under vcm at 3.3 V).
*   pb:   PMOS line, L=2u at 0.225 A/m (20u carries 4.5 uA): the buffer's tails.
* Current from vdd at tt: 10 (iref) + 4.5 + 4.5 (iu) + 2 + 2 + 4.6 = 27.6 uA.
.subckt bias iref iu ncas pcas pb vcm vsu vdd vss
* NMOS master: 10 uA in 33.33u/4u (0.30 A/m)
XMN0 iref iref vss vss sg13_hv_nmos w=33.33u l=4u ng=3 as=7.999p ad=7.999p ps=45.88u pd=45.88u
* PMOS master branch: 4.5 uA (15u/4u copy)
XMN1 pb iref vss vss sg13_hv_nmos w=15u l=4u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMP0 pb pb vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* iu: 4.5 uA out of the macro's tree into the dac
XMP1 iu pb vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* ncas: 2 uA (8.89u/2u copy of pb) into a long, narrow NMOS diode
XMP2 ncas pb vdd vdd sg13_hv_pmos w=8.89u l=2u ng=1 as=3.023p ad=3.023p ps=18.46u pd=18.46u
XMNA ncas ncas vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pcas: 2 uA through the level-shift replica (4u/1u: the ota's 24u/1u at 12 uA)
* and a 1u/2u PMOS diode (its first size, 1u/6u, put pcas too low: docs/notes/
* pcas-level.md), into a plain 6.67u/4u sink: at slow and cold pcas sits
* near 0.2 V, under what a cascoded sink needs, and a weak-inversion sink keeps
* its current down to about 0.15 V.
XMPL a a vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC pcas pcas a vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 pcas iref vss vss sg13_hv_nmos w=6.67u l=4u ng=1 as=2.268p ad=2.268p ps=14.02u pd=14.02u
* vcm / vsu divider: twelve rhigh units of 60 kOhm (44 squares at w=0.5u), 4.6 uA at 3.3 V.
* vcm = 5/12 vdd (1.375 V at 3.3 V, 1.125 V at 2.7 V): low enough that M1/M2 keep
* their drain-source room under the ota's PMOS stack at slow and cold, high
* enough for the I_C1 sinks (docs/notes/vcm-headroom.md). vsu = 4/12 vdd.
XRD1 vdd r1 vss rhigh w=0.5u l=22u b=0
XRD2 r1 r2 vss rhigh w=0.5u l=22u b=0
XRD3 r2 r3 vss rhigh w=0.5u l=22u b=0
XRD4 r3 r4 vss rhigh w=0.5u l=22u b=0
XRD5 r4 r5 vss rhigh w=0.5u l=22u b=0
XRD6 r5 r6 vss rhigh w=0.5u l=22u b=0
XRD7 r6 vcm vss rhigh w=0.5u l=22u b=0
XRD8 vcm vsu vss rhigh w=0.5u l=22u b=0
XRD9 vsu r9 vss rhigh w=0.5u l=22u b=0
XRD10 r9 r10 vss rhigh w=0.5u l=22u b=0
XRD11 r10 r11 vss rhigh w=0.5u l=22u b=0
XRD12 r11 vss vss rhigh w=0.5u l=22u b=0
.ends bias
