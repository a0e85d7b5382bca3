# Sizing the buffer

Each side of the buffer is a PMOS source follower with its bulk on its source
(its own n-well), so there is no body effect and the gain is
gm/(gm + gds + gds_tail), 0.95 or more. It drives the next stage's 2 pF per
side. The output sits one V_SG above the ladder's vcm. The estimate is about
0.85 V, and benches/blocks/buffer.sp reads 0.78 V at tt.

| device | size | current | why |
|---|---|---|---|
| MT1, MT2 | 66.67u/2u | 15 uA each | copies of pb (L = 2 um at 0.225 A/m) |
| MF1, MF2 | 40u/1u | 15 uA each | 0.375 A/m, gm/ID about 10.5, gm 157 uS; L = 1 um for flicker noise |

The output pole is gm/C_L = 157 uS / 2 pF, 12.5 MHz, which costs 4.6 degrees
and 0.1 % droop at 1 MHz (the block bench reads -3 dB at 12.1 MHz at tt). The
white noise is 4kT (2/3)/gm per side, about 18 uVrms differential over 1 MHz.
