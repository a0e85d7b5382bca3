* cmfb: differential-difference common-mode amplifier of one integrating node
*
* Two PMOS pairs, each with its own tail, compare np with vcm (MA1/MA2) and nn
* with vcm (MB1/MB2); no resistor senses the node, so the floating and grounded
* caps see only gates. The vcm-gated halves sum into the output diode MD, whose
* gate is cmc: when the node's common mode rises, MA2/MB2 take more of their
* tails, cmc rises and the otas' controlled sinks (MK, 1.75 x MD) pull the node
* back: negative feedback through one high-impedance node, the integrating node
* itself, which is the loop's dominant pole.
*   cmc current = I_m/2 at balance (I_m from the dac's pc2 line, so the cmfb
*   follows the code as the tails and sinks do, R5).
* Start-up leg (R6): MSP/MSN compare the node's two sides with vsu (4/12 vdd,
* 1/12 vdd under vcm) against MSR. While the node is low they take the leg's
* current; their drains are summed at k, so only the node's common mode is
* sensed, and PMOS copies (MPP/MPN) push equal halves into np and nn. In
* operation MSR takes nearly all of it; what leaks (a few nA at 105 C and
* 2.7 V) is a common-mode current that the loop absorbs, and the summing keeps
* it from loading the differential signal (a diode-connected leg did: doc/notes/
* startup-leg-loss.md).
*
* Ports: np nn (the node), vcm, cmc (to the otas' sink gates), pc2 (dac's PMOS
*        line: 20u/2u carries I_m), vsu (start-up reference from bias), vdd vss
.subckt cmfb np nn vcm cmc pc2 vsu vdd vss
* tails: I_m/2 each, half of the dac's 20u/2u master
XMTA ta pc2 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMTB tb pc2 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* pairs: I_m/4 = 1.14 uA each in 8u/2u (0.14 A/m, gm/ID about 13): wide enough
* to hold the common mode within a few mV, long for offset
XMA1 dd np ta vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMA2 cmc vcm ta vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB1 dd nn tb vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB2 cmc vcm tb vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* MD: output diode, I_m/2 at 0.30 A/m and L=4u like the sinks it drives
XMD cmc cmc vss vss sg13_hv_nmos w=7.5u l=4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
* MDD: the same diode on the other halves, so both sides see equal V_SD
XMDD dd dd vss vss sg13_hv_nmos w=7.5u l=4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
* start-up leg: I_m from a 20u/2u copy of pc2. It must out-pull the otas'
* fixed sinks (I_m/8 per side each, 0.375 I_m on n1's three) with the node near
* vss, where those sinks hold a dead node down (doc/notes/startup-leg-loss.md).
XMSU su pc2 vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMSR vss vsu su vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* common-mode sense: both sides' currents summed at k (differential parts cancel)
XMSP k np su vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSN k nn su vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* k's current, through an NMOS mirror (8u/4u) and a PMOS mirror (8u/2u), out as
* two equal halves, I_m/2 each, into np and nn (each copy 4u/2u)
XMKD k k vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMKM j k vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPD j j vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPP np j vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPN nn j vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cmfb
