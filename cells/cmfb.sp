* cmfb: differential-difference common-mode amplifier
.subckt cmfb np nn vcm cmc pc2 vsu vdd vss

* tails, each half of the dac's 40u/4u master: I_m/2; L=4u as the pc2 family's
XMTA ta pc2 vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMTB tb pc2 vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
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

* start-up leg, I_m from a 40u/4u copy of pc2 (the master's size)
* The leg must out-pull the otas' fixed sinks (0.375 I_m on n1's three) with
* the node near vss, where those sinks hold a dead node down
* (doc/notes/startup-leg-loss.md).
XMSU su pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMSR vss vsu su vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-mode sense, summed at k
XMSP k np su vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSN k nn su vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* return mirrors, I_m/2 into each side
XMKD k k vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMKM j k vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPD j j vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPP np j vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPN nn j vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cmfb
