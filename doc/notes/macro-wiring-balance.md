# A node's p and n wiring 19 % apart on the first drawn macro

Seen: the first macro that passed DRC and LVS (layout/lectrimladder.py, work
tree of 2026-12-25, `signoff extract signoff/lectrimladder_layout.toml`) put
up to 18.9 % more wiring on one side of a node than on the other, outside the
leaves (n4p 114.8 fF against n4n 95.1 fF; n2 11.5 %, n1 6.2 %). The plan
allows 0.5 %, since unequal sides turn a common-mode signal into a
differential one. Row pn_wiring (signoff/lectrimladder_layout.toml) holds it.

Cause, neighbour by neighbour (each capacitor of the extraction sorted by the
net at its other end):
- The Metal4 branches were packed at 0.5 um pitch in the free bands between
  the otas, so a node's branch ran 50 to 120 um beside whatever net took the
  next slot: cmc4 put 30.7 fF on n4p and 0.2 fF on n4n.
- The ota's pin rows were extended to trunks at the column's left, so ncas
  ran 130 um under the outp row (27 fF on n1p) and nc2 over the outn row
  (16 fF on n1n).
- In the cap block the n leads lay nearer the arrays' vss bottom plates than
  the p leads, and C2's two bottom-plate tracks ran 0.24 um apart.
- The input rows were extended over the ota's inside to the tracks, so each
  side saw other inner nodes (the input pairs' sources), and the buffer's
  inputs reached the n5 tracks over 8.9 um on p and 1 um on n.

Fix, in four recorded attempts:
1. Shielded pairs: each node's p and n branches run side by side between two
   vss branches, [vss, p, n, vss], as the Metal5 tracks do. Worst node
   7.1 %.
2. Each trunk stands at its pin's end of the ota (nb at 137, cmc, ncas and
   nc2 beyond the output rows), so no extended row runs beside an output or
   input row. Worst 1.5 % (n3).
3. The cap block drawn as mirror images about each node's pad pair, its top
   plates fed by combs, vss walls around every array (layout/caps.py, every
   pair inside the block within 0.1 %), and the buffer placed with its
   inputs astride the n5 tracks. Worst 0.57 % (n5: the ota sources under
   the extended input rows).
4. Each ota input reaches its track by a Metal5 jog down from its stub into
   the band under the ota and a shielded pair there, in place of an
   extended row. Worst 0.27 % (n1), met.
