* buffer: differential PMOS source follower, the macro's output stage
*
* Each side is a PMOS follower with its bulk on its source (its own n-well),
* so there is no body effect and the gain is gm/(gm + gds + gds_tail), 0.95 or
* more; it drives the next stage's 2 pF per side. The output sits one V_SG
* (about 0.85 V) above the ladder's vcm.
* Pole: gm/C_L = 157 uS / 2 pF, 12.5 MHz: 4.6 degrees and 0.1 % droop at 1 MHz.
* Noise: white 4kT (2/3)/gm per side, about 18 uVrms differential over 1 MHz.
* Ports: inp inn (n5 of the ladder), outp outn, pb (bias PMOS line, L=2u at
*        0.225 A/m), vdd vss. Current: 2 x 15 uA.
.subckt buffer inp inn outp outn pb vdd vss
* tails: 15 uA each, 66.67u/2u copies of pb
XMT1 outp pb vdd vdd sg13_hv_pmos w=66.67u l=2u ng=6 as=16p ad=12.67p ps=91.77u pd=68.95u
XMT2 outn pb vdd vdd sg13_hv_pmos w=66.67u l=2u ng=6 as=16p ad=12.67p ps=91.77u pd=68.95u
* followers: 15 uA in 40u/1u (0.375 A/m, gm/ID about 10.5, gm 157 uS); L=1u for
* flicker noise, bulk on source
XMF1 vss inp outp outp sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMF2 vss inn outn outn sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
.ends buffer
