Design review
=============

The plan of lectrimladder was reviewed before any circuit was drawn, and its
faults were fixed in the plan. The table below keeps each finding with the
failing case it was shown on, its severity, the fix or the reason for none,
and the test or run that covers it in the built design. Findings R9 to R11
concern the production trim on a tester and come with the model.

Unless a row says otherwise, the runs are the whole
``signoff run signoff/lectrimladder.toml`` of CI (see the README for its
commit and time), with the ota and cmfb as their extracted netlists in all
eleven and five positions. The dac, bias and buffer are not drawn, so they
are their schematics, and signoff prints every row as "met on the schematic"
for that reason. Each run folder's ``cells.spice`` shows the extracted ota and
cmfb.

.. list-table::
   :header-rows: 1
   :widths: 4 14 18 6 22 36

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it gave
   * - R1
     - Capacitors twice too large
     - Caps of 2 g_k Gm/omega_p per side put the edge near 0.50 MHz, and no
       code reaches 1.00 MHz.
     - Fatal
     - Each node is sized per side at g_k Gm/omega_p less the cells'
       measured capacitance (``tools/gen_ladder.py``), from
       ``benches/blocks/node_caps.sp`` run on the extracted ota and cmfb.
     - Trim bench at every corner: untrimmed edge at code 16 is 1.046 MHz
       (tt), 0.876 MHz (slow) and 1.271 MHz (fast); after trim 0.9946 to
       1.0001 MHz (row edge_trimmed, met).
   * - R2
     - Trim search misled by passband ripple
     - A ripple valley at 1 MHz reads as "too slow" and the search climbs
       to 1.2 to 1.6 MHz.
     - Fatal
     - Bisect on each probe sweep's -0.5 dB edge, check the bracket first,
       round to the nearer code.
     - ``tests/test_trim.py`` (synthetic responses: edge either side, a
       valley at 1 MHz, no bracket, falling edge, rounding); the trim bench
       at tt, slow and fast ends on codes 13, 26 and 2, each within 0.6 % of
       1.00 MHz.
   * - R3
     - Model misses the capacitance taken out of the caps
     - A model fitted from DC sweeps reads the edge high by several per cent.
     - Major
     - Fit Cin, Cout and an excess-phase pole per corner from AC runs.
     - Open. The model and its bench are not built, and signoff/pending
       lists them (model, model_edge).
   * - R4
     - The dac's reference current had no source
     - I_C2 is zero in all eleven otas.
     - Fatal
     - The bias cell gives the dac iu and ncas. The dac gives pc2 and nc2.
     - ``benches/blocks/opcheck.sp`` (schematic, because it probes devices
       by name) at the five crossings prints the least and most I_C1 and
       I_C2 of the eleven otas at codes 0, 16 and 31 (README, crossings).
       The supply row reads 343.8 uA at tt.
   * - R5
     - Sinks that don't follow the code
     - A fixed sink stays put while I_C2 moves by 30 %, and the cmfb runs
       out of range at code 0 or 31.
     - Major
     - The fixed sinks copy the dac's nc2.
     - ``benches/startup.sp`` settles at codes 0, 16 and 31 at every corner
       (worst 9.78 us at slow, code 0); ``benches/cmloop.sp`` gives at
       least 83.9 deg of phase margin (slow).
   * - R6
     - The ladder can start dead
     - With every node at vss the pairs are off and the sinks hold the nodes
       low.
     - Fatal
     - Each cmfb has a start-up leg, and the fixed sink share is a quarter
       of I_C2/2.
     - The startup row from 0 V at every corner and code (above). The
       planted fault ``tests/faults/cmfb_sense_swapped.patch``, with the
       cmfb layout redrawn from the patched schematic, fails the startup
       row (faults check passed).
   * - R7
     - Loss moves the edge reading by 20 %
     - With d of 0.007 or more the last peak falls under -0.5 dB and the
       edge reading jumps to 0.8 of the true edge.
     - Major
     - Cascoded ota outputs, d under 0.004. The last peak is kept above
       -0.3 dB.
     - Output conductance 6.2 nS per side (node_caps, tt, extracted), so d
       is under 0.001 at every node. The trim bench's last passband peak
       lies between -0.327 dB (slow, -40 C, 3.6 V) and +0.295 dB (fast,
       105 C, 2.7 V) at every corner and supply-temperature point. The slow
       end misses the -0.3 dB target by 0.027 dB
       (``doc/notes/lead-tracking.md``) and stays well above -0.5 dB.
   * - R8
     - Run-time count
     - The trim bench's runs were undercounted.
     - Minor
     - The runs are counted and timed. The search at 3.3 V and 27 C is
       shared by the supply-temperature points of one corner and seed.
     - The whole of CI, timed in a clean clone (README).
   * - R12
     - The I_C1 sink is short of headroom at slow
     - vcm less V_GS1 leaves under 0.33 V across the sink.
     - Minor
     - None needed: vcm now comes from a replica of M1, which holds the
       sink's room at 0.30 to 0.34 V over the corners and supply
       (``doc/notes/supply-sensitivity.md``, schematic).
     - The crossings at ss, 2.7 V and 3.6 V, -40 C (README). The im3 bench
       at slow reads -57.4 dBc at code 0, -67.0 at code 16 and -96.6 at
       code 31.
   * - R13
     - The drawn cells' own configurations hold one row each, but the
       binding rows need the extracted cells
     - edge_trimmed and noise judged on the schematic only.
     - Major
     - ``signoff/lectrimladder.toml`` gives the ota and cmfb their layout
       keys, so every bench simulates their extracted netlists.
     - Every row of the whole run. The status column says "on the
       schematic" because the dac, bias and buffer have no layout.
   * - R14
     - The peaking side has no budget
     - Ripple at fast had 0.06 to 0.11 dB left, and extraction adds
       capacitance at the nodes that set the ota's lag.
     - Major
     - Budget the last peak to -0.3 to +0.3 dB. The lead resistors are
       rsil and rppd in series so the lead tracks the lag over temperature,
       and the lead share is set on the extracted cells.
     - Trim bench on the extracted cells: ripple at most 0.783 dB (fast,
       105 C, 2.7 V) and the last peak as in R7. The crossings (README)
       repeat it at the five crossings.
