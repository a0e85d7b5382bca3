# The code moves Gm over 0.75 to 1.21, not 0.69 to 1.29

Seen: benches/blocks/ota_gm.sp at tt (schematic): Gm 18.8, 25.1 and 30.3 uS at
codes 0, 16 and 31, while I_C2 moves by 0.694 and 1.287.

Cause: small-signal Gm = (gm3/gm5) (2/R_eq); it follows I_C2 exactly only while
M3/M4 and M5/M6 stay at one current density. I_C1 is fixed and I_C2 moves with
the code, so M3/M4 go deeper into weak inversion at code 0 (gm/ID rises) and
toward moderate inversion at code 31 (gm/ID falls): the range is compressed.

Status: not a failure at tt (the trim bench finds codes 12 to 16 over 20
mismatch seeds; the edge spans 0.78 to 1.24 MHz from code 0 to 31). It eats
the trim range at the process corners: see the corner runs in the README. A
wider range needs M3-M6 deeper in weak inversion (wider, more gate
capacitance and excess phase) or a wider dac.

Later run, after the devices of doc/notes/excess-phase.md: benches/blocks/ota_gm.sp
at tt (schematic) prints Gm against I_C2/(I_C1 R_eq) at codes 0, 16, 31:
19.1/18.1, 25.5/26.1, 30.9/33.6 uS (ratios 1.057, 0.978, 0.920), with R_eq
58.4 kOhm read from the pair itself.
