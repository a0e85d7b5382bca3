# ota layout: a row that misses R1 drawn short at fast, and the first DRC

## The row

Seen: signoff run signoff/ota.toml, extracted ota, code 16, with the first
figure Gm R_ref I_C1/I_C2 (R_ref an rppd of R1's size): 0.612 at tt, 0.633 at
slow, 0.575 at fast. With R1 drawn 20% short (tests/faults/ota_layout_r1_short.patch)
it read 0.719, 0.749 and 0.667: a bound of 0.67 caught the slip at tt and slow
only, with 6% left to the correct layout at slow.

Cause: R_ref/R_eq still holds the pair's 2/gm = 2 n U_T/I_C1, a quarter of R_eq
that follows the temperature (-40 to 105 C moves U_T by 26% either way).

Fix: benches/ota_cell.sp prints gm_ratio, the simulated Gm over
I_C2/(I_C1 (n R_ref + 2 n U_T/I_C1)) with n = 1.23 (body-effect-req.md):
0.932, 0.913 and 0.936 on the correct layout, 1.094, 1.080 and 1.086 with R1
short. Row gm_formula holds it within 0.86 to 1.00, and the slip fails at every
corner. Over 20 mismatch seeds at tt it reads 0.909 to 0.941 (sigma 0.009).

## The bias lines

Seen: the bench's bias cell listed as [[cell]] name = "bias", layout = "":
signoff failed the row with 'bias has no layout yet; met on the schematic'.

Fix: [spice] include = ["cells/bias.sp"] in signoff/ota.toml; the row is then
judged on the extracted ota, with the bias a fixture of the bench.

## First DRC

Seen: pSD.b (0.31 um) between the ptap strips of neighbouring NMOS blocks, and
M2.d / M3.d (0.144 um2) on via landings shorter than 0.8 um.

Fix: one tap strip under each run of blocks of one kind; every M2 piece at least
0.8 um long and every M3 stub at least 0.5 um plus its ends.
