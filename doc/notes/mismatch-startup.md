# Startup runs void in 6 of 20 mismatch seeds

Seen: `make mismatch` (signoff sim startup --samples 20 at tt, extracted ota
and cmfb, tree of commit 18c816d). Seeds 1, 4, 8, 9, 17 and 19 stopped with
ngspice's "Timestep too small" at node iref, about 6.7 us into the 10 us
supply ramp, so signoff voided them. The other 14 seeds settle in 8.16 to
8.41 us. The nominal run settles in 8.26 us.

Cause: not found yet. iref is the 10 uA input that enters the cascode diode
MNC0 over MN0 in the bias cell. The abort comes while vdd is still rising.

Fix: none yet. The item is open in signoff/pending as mismatch_startup.
