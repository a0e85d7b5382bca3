# Startup runs void under mismatch

Seen first: `make mismatch` (signoff sim startup --samples 20 at tt, extracted
ota and cmfb, tree of commit 18c816d). Seeds 1, 4, 8, 9, 17 and 19 stopped
with ngspice's "Timestep too small" at node iref, about 6.7 us into the 10 us
supply ramp, so signoff voided them. The bench then fed iref from an ideal
current source, which drove iref 0.45 V over vdd early in the ramp.

## The host's reference
Every bench now feeds iref from benches/hostref.sp, a PMOS mirror on vdd
whose input is an NMOS copy of a 10 uA diode on the host's own 3.3 V, so
iref can never rise over vdd (design review R21). It delivers 10.03 to
10.11 uA over the corners and 0.5 to 2.0 V on iref.

With it, the nominal run at tt stopped at 6.16 us (vdd 2.03 V) at code 16,
and 9 of 20 mismatch seeds stopped between 6.16 and 6.58 us, each with
"trouble with node xref.g", the host diode's gate. That node stays at
0.996 V throughout. A resistor in place of the host's current source and a
1 pF capacitor on the node each stopped at the same time, so the named node
is only the first in ngspice's order that failed to converge, as iref was
before.

## The nodes before the stop
Seed 12 (code 0) was rerun as signoff ran it, to 6.7 us with every node
saved. In its last 100 ns no node moved faster than 0.6 V/us, the ladder's
nodes rising on the cmfbs' start-up legs. Seed 20 (code 16) was rerun the
same way with a 20 ns step. There the x1 and x2 nodes of two otas (g_21 and
g_23) fall at 18 V/us at the stop, 2.4 times faster than 100 ns before, as
their input pairs turn on while n2 and n3 rise through the pairs' threshold.
The step then falls to 1e-20 s without converging. A 20 ns or 50 ns step
still stopped at the same time (6.579 to 6.581 us), while a tolerance of
1e-5 in place of 1e-4 carried the run through.

Cause: not settled. The stop is a convergence failure at a fast but finite
edge, the loops' own turn-on during the ramp, which the solver could not
follow at a tolerance of 1e-4. Nothing was found in the circuit to mend: the
runs that pass settle in 7.0 to 8.4 us at every code, as the nominal part.

Fix: the startup bench runs at reltol 1e-5, with a 50 ns step and a 0.1 fF
shunt on every node (cshunt=1e-16, benches/startup.cir). With them, `make mismatch` on
commit 321587f (extracted leaves) settled all 20 seeds at every code, the
worst code of each seed in 8.11 to 8.34 us; the README gives each seed's
figure.
