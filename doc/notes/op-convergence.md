# The operating point failed at slow and -40 C

Seen: second whole signoff run (schematic): the trim bench at slow, -40 C,
3.6 V stopped with "Transient op failed, timestep too small" on its
measurement sweep (code 26); the same deck, rerun alone, converged only through
ngspice's transient operating point after gmin and source stepping failed.

Cause: eleven otas and five cmfbs give high-gain loops through nodes of
hundreds of megohms; from ngspice's all-zero start, Newton's path has to find
the common-mode loops' balance and wanders. Nothing in the circuit is wrong:
the startup bench (from 0 V) settles at every corner.

Fix: the benches that need an operating point start Newton from a guess,
benches/nodeset.sp (every integrating node and vcm at 5/12 vdd, where the
cmfbs hold them). The same deck then converged by plain gmin stepping. The
guess is not a constraint; benches/blocks/opcheck.sp prints what each ota
carries after a transient.

## Again, after the start-up leg grew
Seen: benches/trim.py --standalone slow: the measurement sweep at code 26
(2.7 V, -40 C) failed its operating point in the same way, with the guess.

Fix: every deck carries `.option rshunt=1e13` ([spice] options in
signoff/lectrimladder.toml, and tools/spicerun.py's header): 0.1 pS from each
node to ground, under a ten-thousandth of the smallest conductance on any node
(the otas' outputs, 6 nS), which gives Newton a path; the deck then converged
by gmin stepping, and tt figures moved by under 0.6 % (noise 206.0 to
207.1 uVrms, benches/noise.sp).
