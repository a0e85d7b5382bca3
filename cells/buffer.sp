* buffer: differential PMOS source follower
.subckt buffer inp inn outp outn pb vdd vss

* tails
XMT1 outp pb vdd vdd sg13_hv_pmos w=66.67u l=2u ng=4 as=17.67p ad=12.67p ps=102.13u pd=68.19u $ 15 uA, a 66.67u/2u copy of pb; four fingers for ABBA
XMT2 outn pb vdd vdd sg13_hv_pmos w=66.67u l=2u ng=4 as=17.67p ad=12.67p ps=102.13u pd=68.19u $ 15 uA, a 66.67u/2u copy of pb; four fingers for ABBA

* followers, bulk on source
XMF1 vss inp outp outp sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 0.375 A/m, gm 157 uS; L=1u for flicker noise
XMF2 vss inn outn outn sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 0.375 A/m, gm 157 uS; L=1u for flicker noise
.ends buffer
