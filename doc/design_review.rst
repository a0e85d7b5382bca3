Design review
=============

The plan of lectrimladder was reviewed before any circuit was drawn, and its
faults were fixed in the plan. The table below keeps each finding with the
failing case it was shown on, its severity, the fix or the reason for none,
and the test or run that covers it in the built design. Findings R9 to R11
came from a second round on the production trim on a tester, and R15 from
the trim bench's first runs on tester probes.

Rows R1 to R15 quote the whole ``signoff run signoff/lectrimladder.toml``
of commit 576b269, with the ota and cmfb extracted and the dac, bias and
buffer still schematics. Rows R19 to R22 came from a third round, on the
plan's additions and on the landed design; their runs are the CI run of
commit af1c192 (every leaf extracted) unless the row names another. Row R26
came from a fourth round, on the plan's budget; its run is the CI run of
commit da1ed18. Rows R16 to R18 came from the third round's reading of the
second range and the I/Q pair (plan sections 9.3 to 9.5); their runs are the
``signoff run signoff/lectrimladder.toml`` of commit db00670 (every leaf
extracted) and the CI run of commit d8b05a3, which carry the same circuits.
Rows R24, R25 and R27 came from the fourth round, on the macro drawn whole
(plan section 10); their runs are the CI run of commit 9aece98, on the
whole extracted macro. R23 and R28 came from the same round, on power-down
and the linear range near the edge, and are not built yet.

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
     - Superseded by R9 to R11: the trim probes the gain at 1 MHz as a
       tester does, with a test that no valley can fail.
     - As R9.
   * - R3
     - Model misses the capacitance taken out of the caps
     - A model fitted from DC sweeps reads the edge high by several per cent.
     - Major
     - The model bench fits Cin, Cout and one excess-phase pole per corner
       from AC runs of the extracted ota, beside Gm, g3 and go from DC
       sweeps, and loads each node with the cmfb's and buffer's fitted
       input capacitance (``doc/notes/model-fit.md``).
     - Row model_edge: the model's edge at code 16 is within 0.040 % (tt), 0.040 % (slow)
       and 0.078 % (fast) of the transistor filter's (model bench). With the lag left out the
       model reads the edge 24 % low, and with every capacitance left out
       2.95 % high (tt). ``tests/test_model.py`` recovers a known Gm, g3,
       go, Cin, Cout and lag from synthetic responses.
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
       (worst 9.78 us at slow, code 0). ``benches/cmloop.py``, with both
       a voltage and a current injection at each loop, gives at least
       63.36 deg of phase margin (fast; 64.63 at slow, 63.75 at tt), in
       ``signoff sim`` on the tree of commit f505944, whole extracted
       macro. Commit 576b269's bench read a voltage injection alone and
       its figure is withdrawn (doc/notes/cmloop-injection.md).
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
   * - R9
     - The trim must use the specification's measurement without being
       misled by ripple
     - A test of g >= -0.5 dB reads a passband valley at 1 MHz as "too
       slow" at fast and climbs far above 1 MHz.
     - Fatal
     - Bisect on g(1 MHz) >= -1.5 dB, below the deepest valley of a filter
       that meets the ripple row (``lectrimladder/trim.py``).
     - ``tests/test_trim.py``: a valley at 1 MHz on the first bisection
       code, for the ideal and the drooped skirt. The trim bench at fast
       read code 15 at -0.386 dB, a valley, and went on to code 2
       (trim bench, fast, 3.3 V, 27 C).
   * - R10
     - Reading the chosen code's edge from the ideal skirt misplaces the
       last step
     - Fast with +0.45 dB of peaking ends 2.0 % high, slow with -0.3 dB of
       droop 1.7 % low.
     - Major
     - Walk up from c* with a probe at f_mid = 1.00 MHz / sqrt(step)
       against -0.5 dB, two probes at most.
     - ``tests/test_trim.py``: skirts peaked by +0.45 dB and drooped to
       -0.3 dB, 1 MHz on a code and at 0.3, 0.45, 0.55 and 0.8 of a step,
       the review's fast and slow cases. The trim bench's walk: tt took c* = 12 to code 13 in one step, slow c* = 24 to
       code 26 in two, and fast stayed on c* = 2. The chosen edges are
       1.0001, 0.9957 and 0.9946 MHz.
   * - R11
     - The bracket does not test the row
     - Fast: code 0 at 0.985 MHz fails a g >= T bracket although codes 0
       and 1 meet the row. Slow with droop: code 31 passes it and the part
       leaves 2.5 % low.
     - Major
     - Probe code 0 at 1.02 MHz and code 31 at 0.98 MHz against -0.5 dB;
       c* may be 0. See R15 for code 31.
     - ``tests/test_trim.py``: no bracket at either end, an edge falling
       with the code, c* = 0. The trim bench at every corner: code 0 read -27.76, -75.33 and -6.32 dB at
       1.02 MHz and code 31 -0.358, -0.459 and +0.017 dB at 0.98 MHz (tt,
       slow, fast), and the 20 mismatch samples at tt all trimmed (codes 11
       to 15).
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
     - ``signoff/lectrimladder.toml`` gives every leaf its layout key, so
       every bench simulates their extracted netlists.
     - Every row of the CI run of commit af1c192, where all five leaves
       have their layout keys and no row reads "on the schematic".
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
   * - R15
     - Code 31's bracket probe lies in its own passband valley
     - Slow: code 31's edge is 1.05 to 1.08 MHz, so 0.98 MHz is in its last
       valley. It read -0.459 dB on the nominal part and -0.50 to -0.59 dB
       on 6 of 20 mismatch samples, which the trim then failed, though
       their edges were 1.07 MHz.
     - Major
     - The reading at code 31 decides after the bisection: it fails the
       trim only where no lower code meets g >= T, because only then is
       code 31's edge near 0.98 MHz (``doc/notes/trim-probes.md``).
     - ``tests/test_trim.py``: a drooped part whose code 31 has its valley
       at 0.98 MHz trims, and a part whose code 31 lies at 0.975 MHz fails
       after the bisection.
   * - R16
     - The I/Q gain estimate left out the DC gain
     - The ladder's DC gain is g_in over a ratio of the other ten Gm, with
       sensitivity 1 to g_in and 1/2 to each other ota; at the plan's 1 %
       per ota the worst of 20 seeds would be about 0.49 dB against a
       0.2 dB row.
     - Major
     - The rows are set from a measurement instead: |G_I - G_Q| at most
       0.25 dB and the phase at most 1.0 deg, from 10 kHz to half the edge,
       over 20 seeds at tt at one code (13); both printed to 0.9 of the
       edge. ``lectrimladder.measure.iq_mismatch`` reads both figures.
       The first drawn pair missed the gain row (0.2792 dB, seed 17,
       signoff run of commit db00670): the estimate of about 0.18 dB for
       the worst seed took 0.36 % per ota, and the extracted pair showed
       sigma(G_I - G_Q) about 0.12 dB at 10 kHz, from each ota's own
       copies of pc2 (MT, I_C2) and nb (MS1/MS2, I_C1). Of three attempts
       on the schematic (``doc/notes/iq-gain-mismatch.md``) the third,
       both families, masters and copies, at four times the area with the
       same W/L, is drawn in commit eb862e6, with top/ladder.sp
       regenerated on the drawn cells.
     - iq bench, 20 seeds at tt, extracted (CI run of commit eb862e6):
       gain 0.0088 to 0.1585 dB (seed 13), phase 0.0125 to 0.4424 deg;
       to 0.9 of the edge the gain reads up to 0.1621 dB and the phase up
       to 1.486 deg. Crosstalk 124.4 dB at least (slow). ``tests/test_measure.py``:
       known mismatches in both orders, a mismatch peaking inside and
       just past the band, crosstalk, and a missing, garbled or off-grid
       record failing ``benches/iq_post.py``.
   * - R17
     - The code-31 bracket probe can sit in code 31's own last valley
     - The ideal valley lies at 0.849 of the edge, so a code 31 whose
       edge is 1.154 f0 reads about -0.50 dB at 0.98 f0 and a good part
       would be refused; at rng = 1 the same holds at 0.49 MHz.
     - Major
     - Already mended in the product (R15): code 31's reading decides
       only when no lower code meets g >= T. The trim takes f0 as an
       argument (``lectrimladder/trim.py``, ``benches/trim.py --range 1``)
       and keeps the rule at 0.500 MHz (``doc/notes/trim-range1.md``).
     - ``tests/test_trim.py``: the search at 1.00 and 0.500 MHz, and at
       0.500 MHz a part whose code 31 has its edge at 1.154 f0 (-0.497 dB
       ideal, -0.577 dB drooped at 0.49 MHz) trimmed to code 20, 0.5026 MHz.
       The trim_r1 bench at tt, slow and fast (CI run of commit eb862e6):
       codes 13, 25 and 4, edges 0.4982, 0.5033 and 0.5045 MHz. In the
       signoff run of commit db00670 code 31 at slow and code 0 at fast
       lay 8.7 and 7.9 % beyond 0.500 MHz.
   * - R18
     - Section 9 more than doubles CI's simulation
     - The rng = 1 rows repeat every bench and the I/Q bench runs 20 seeds
       of two ladders; at 2.3 times the load CI would come to about 37 min.
     - Major
     - One ngspice session a trim search (R20), KLU, the predicted start
       and the shorter im3 records (R26) came first; the I/Q seeds run at
       one code and an op and two AC sweeps each; the range-1 benches are
       the range-0 decks' bodies at rng = 1. The rng = 1 held-code grid
       stays in CI while the whole is under 30 minutes on 8 cores.
     - CI of commit d8b05a3 in a clean clone with ../shared beside it:
       31 min 36 s and 180.6 core-minutes, over both bounds. Commit 9e4912a
       moves the rng = 1 held-code grid and IM3 at rng = 1 at codes 0 and
       31 to ``make outside-ci`` and lists both in ``signoff/pending``
       with their last figures (0.4510 to 0.5575 MHz, -48.81 dBc, both
       met). CI of commit f0f829f (the code of 9e4912a) in a clean clone
       with ../shared beside it: 23 min 6 s and 132.3 core-minutes.
       CI of commit eb862e6 (the bias copies at four times the area for
       R16's row) in a clean clone with ../shared beside it: 27 min 10 s
       and 164.2 core-minutes; ``make outside-ci`` on that tree met both
       rows that it holds (0.4513 to 0.5561 MHz, -48.95 dBc). CI of
       commit 3514797 with ../shared beside it: 33 min 58 s and 207.6
       core-minutes, every bench 1.2 to 1.6 times as long as in the CI
       run of commit 9aece98. Commit ca33e6b moves start-up, the
       transient function and IM3 at code 16 at rng = 1 to ``make
       outside-ci`` and lists them in ``signoff/pending`` with their
       last figures.
   * - R19
     - The drawn dac's unit fingers do not give 0.7 and 1.3
     - 52 reference and 36 fixed unit fingers give I_m = (36 + c)/52 I_u:
       0.692 at code 0, 1.000 at code 16 and 1.288 at code 31, against the
       schematic's 0.7 and 1.3 from fingers of 0.994 and 1.005 um.
     - Minor
     - The dac is drawn as one common-centroid array of 119 equal 1 um
       unit fingers, so its schematic follows the finger counts (MREF 52u,
       MF 36u) and the trim's step model uses (36 + c)/52
       (``lectrimladder/trim.py``, ``doc/notes/dac-sizing.md``).
     - ``signoff/dac.toml``: I_m at codes 0 and 31 over the drawn ratios
       and the least step, at tt, slow and fast on the extracted dac
       (CI run of commit af1c192: code 0 reads 0.9954, 0.9837 and 1.0062, code
       31 0.9952, 0.9837 and 1.0058 at tt, slow and fast, and the least step
       0.9999 LSB or more). The planted slip of two bits' fingers
       (``tests/faults/dac_layout_bits_exchanged.patch``) reads a least
       step of -1.0 LSB and is caught.
   * - R20
     - The trim bench shared its search between runs
     - The search at 3.3 V and 27 C was written to a file that the supply
       and temperature points of one corner and seed read back, so one
       run's figure rested on another's.
     - Major
     - Every run does its own search. To pay for it, the search runs in
       one ngspice session in pipe mode: a probe sets the code pins'
       sources in place and runs one AC, whose own operating point the
       common-mode check reads (``benches/trim.py``).
     - The trim bench's 44 runs in the CI run of commit af1c192 each list
       their own eight or nine probes; the README gives the bench's
       core-minutes.
       ``tests/test_benches.py`` holds the session's replies strictly: a
       wrong frequency, a missing or repeated line, an ngspice error and
       an ngspice that ends all fail.
   * - R21
     - The bench reference rose over the supply, and start-up seeds were
       void
     - The ideal 10 uA source drove iref 0.45 V over vdd during the ramp,
       and 6 of 20 start-up seeds at tt stopped with "timestep too small".
     - Major
     - Every bench feeds iref from a PMOS mirror on vdd whose input needs
       headroom (``benches/hostref.sp``). The stops were traced to a
       convergence failure at the otas' turn-on edge during the ramp, and
       the startup bench runs at reltol 1e-5 with a 50 ns step
       (``doc/notes/mismatch-startup.md``).
     - ``make mismatch`` on commit 321587f: startup over 20 seeds at tt,
       every seed settled at codes 0, 16 and 31, the worst in 8.34 us
       (seed 1). The startup row at tt, slow and fast in the CI run: 8.26,
       11.06 and 6.12 us.
   * - R22
     - IM3 is held only at 0.3 of the edge
     - On the transistors IM3 can rise toward the edge faster than the
       model's tt, code 16 record shows.
     - Minor
     - ``make im3-record`` records IM3 against the lower tone at 0.1 to
       0.95 of the trimmed edge on the transistors at each corner and its
       trimmed code, beside the model at the same points
       (``tools/im3_record.py``).
     - ``make im3-record`` on commit cb235ef (extracted, all five leaves):
       IM3 rises steeply past 0.8 of the edge at every corner, to -36.2 dBc
       (tt), -55.4 dBc (slow) and -30.1 dBc (fast) at 0.95 of it, over
       -40 dBc at tt and fast; the model follows within 0.2 to 1.9 dB, so
       the mechanism is the otas' cubic term, which the model carries. The
       IM3 row at 0.3 of the edge is met (-56.44 dBc worst). Not mended in
       this change: a larger V_L costs noise or current, and no row is held
       near the edge. The datasheet shows the record.
   * - R26
     - The plan's additions push CI over what a 2-core machine can run
     - CI took 136.6 to 147.6 core-minutes (trim 69.4 over 44 runs, im3
       35.9 over 3), and the second range, the I/Q pair, the drawn macro,
       power-down and the near-edge row add about 150, against the 180
       that 2 cores give within CI's 120 minutes.
     - Major
     - Each run is made cheaper without changing what a row measures
       (``doc/notes/run-costs.md``): KLU for every AC and transient of the
       macro (not .noise); the trim's search starts from a code that each
       run foresees from its own bracket sweeps and is confirmed by exact
       probes, with the bracket kept as the guard; im3 records of 60 us at
       20 ns, read over their last period with the settling printed beside
       each figure. ``tools/profile_runs.py`` gives each step's cost, and
       ``tools/bench_times.py`` each bench's core-minutes.
     - CI run of commit da1ed18 in a clean clone with ../shared beside it:
       79.4 core-minutes and 13 min 21 s on 8 cores (trim 36.3, im3 11.1,
       func 9.9, startup 8.7), SIGNOFF PASS on all six configurations, and
       every row's figure as on commit af1c192 within 0.01 dB but one IM3
       reading near the simulator's floor (0.33 dB). Every trim run took
       five or six probes where the bisection took eight or nine.
       ``tests/test_trim.py`` holds the search from predictions one to nine
       codes off and beyond codes 0 and 31 to the bisection's answer.
   * - R25
     - The drawn caps cannot pass LVS against the generated ladder
     - top/ladder.sp had one square a side (n1p 61.961 um); LVS merges
       parallel caps only of equal w and l and holds sizes to 1 %, so
       unit arrays would match nothing; CW1p..CW5n are ideal caps, which
       LVS refuses.
     - Major
     - ``tools/gen_ladder.py`` writes each node side as drawn: 20 um unit
       squares and at most one smaller square on the 0.005 um grid, each
       sized with its perimeter capacitance (40 aF/um) beside its area,
       and lead lengths on the grid; the floating pairs' orientation is
       set once in its table (C2's bottom plate on n3, C4's on n5) and
       stands in the netlist for ``layout/caps.py`` to read. No CW line is
       written: ``--drawn`` takes each node's wiring beyond the cells from
       the extracted macro (``lectrimladder/wiring.py``, the differential
       weight of each capacitor), and ``tools/cap_passes.py`` draws,
       extracts and regenerates until no cap moves by more than 0.5 %.
     - LVS of lectrimladder and lectrimladder_iq in
       signoff/lectrimladder_layout.toml, CI run of commit 9aece98: matched
       (96 cap_cmim, 14 rsil, 14 rppd a core). ``tests/test_gen_ladder.py``: every node
       side within the smallest square's capacitance (2.4 fF) of its
       target, p and n alike. ``make ladder`` from the estimate-sized
       ladder settled in three passes (-6.0 to -7.3 %, then at most
       0.85 %, then at most 0.11 %).
   * - R24
     - The command benches would not simulate the drawn macro
     - trim, model and cmloop wrote decks that included $SIGNOFF_NETLIST
       and top/lectrimladder.sp, so a flat extracted macro would be
       defined twice, and they probed v(xdut.xcore.xladder.n1p).
     - Major
     - The macro's integrating nodes n1p..n5n and lines cmc1..cmc5 are
       nets of lectrimladder itself (top/core.sp is gone), so a probe
       names them alike on the schematic and on the flat extraction
       (``lectrimladder/probes.py``). The command benches include
       ``benches/harness.sp`` and take the macro from $SIGNOFF_NETLIST
       alone; ``lectrimladder/drawn.py`` refuses any run whose netlist
       does not define the macro once, flat, with the drawn cap units and
       no CW line. ``benches/cmloop.py`` opens each loop at the otas'
       controlled sinks on cmc_k, found by cells/ota.sp's XMK1 size and
       counted (6, 4, 4, 4, 4).
     - CI run of commit 9aece98: every trim, model and cmloop run's log
       names the drawn, extracted macro; the model bench's names the
       extracted ota it fitted (Cout 42.0 fF at tt). cm_loop_stability
       reads 63.36 deg at least (fast) with both injections at each
       loop's break (``signoff sim`` on the tree of commit f505944); that
       CI run's figure, a voltage injection alone, is withdrawn
       (doc/notes/cmloop-injection.md).
       ``tests/test_drawn.py`` (30 cases) holds the check and the loop
       opening on flat, hierarchical, CW, short and miscounted netlists.
   * - R27
     - Planted faults would not reach the drawn macro
     - The cmfb sense-swap fault rebuilt only build/layout/cmfb.gds, so
       the flat macro kept the good cmfb; under a layout fault signoff
       names only nets labelled in the top cell.
     - Major
     - In the Makefile the macros' GDS depend on the five leaves' GDS,
       and every fault of signoff/lectrimladder.toml builds
       build/layout/lectrimladder.gds. n1p..n5n and cmc1..cmc5 are
       labelled on Metal5 in the macro's top cell (in1p.., qn1p.. in the
       pair's). The macro's own layout fault,
       ``tests/faults/macro_g34_crossed.patch``, crosses g_34's two output
       rows onto the other side's n4 track.
     - CI run of commit 9aece98: cmfb_sense_swapped caught by startup
       (110 us at every corner); macro_g34_crossed caught by noise
       (26796 uVrms at tt), and LVS refuses it. Aimed first at
       function_pass_typical, it went uncaught there (-6.62 dB on the drawn
       macro, doc/notes/macro-fault-aim.md).
   * - R23
     - Power-down that sinks iref still draws the host's 10 uA, and a
       slip of one master cannot be caught
     - See the plan's section 11.1.
     - Major
     - Not built yet: the pd pin, its series switch at iref and the gate
       pulls come with the power-down work, with the rows pd_current and
       pd_exit and a planted pd slip (pb pulled to vss).
     - Not run yet.
   * - R28
     - IM3 climbs 25 dB from 0.1 to 0.95 of the edge, and the mechanism is
       named but not traced
     - ``make im3-record`` on commit cb235ef: -36.2 (tt) and -30.1 dBc
       (fast) at 0.95 of the edge.
     - Major
     - Not built yet: the linear-range work first traces on the model
       which otas' cubic terms set IM3 near the edge and how it moves with
       V_L and the code, then changes the circuit, held by a row im3_edge
       at 0.9 of the trimmed edge.
     - Not run yet.
