# The start-up leg loaded the nodes hot, and then could not start them cold

## 1. Edge read 0.72 MHz at slow, 105 C, 2.7 V
Seen: third whole signoff run (schematic): edge_held missed at slow, 105 C,
2.7 V: 0.7238 MHz, last peak -0.59 dB, DC gain -6.33 dB (the ideal is -6.02).

Cause: each side of the start-up leg was a PMOS diode on the node (gate and
drain on np), 0.225 V under vcm at 2.7 V. At 105 C it leaked a few nA, and a
diode's conductance is its current over n U_T: tens of nS on every node, more
than the otas' own output conductance: loss, the last peak sagged under
-0.5 dB and the edge reading jumped (design review R7).

Fix: the leg senses the node's common mode only: MSP and MSN (gates on np and
nn) sum their drains at k, and PMOS copies push equal halves into np and nn,
so the differential signal sees no conductance; what leaks is a common-mode
current that the cmfb absorbs. benches/blocks/ac.sp at that point after:
edge 0.934 MHz, last peak -0.04 dB, DC gain -6.06 dB.

## 2. Then the macro did not start at slow, codes 16 and 31
Seen: benches/startup.sp at slow (schematic) after moving vsu to 3/12 vdd in a
first try, and again with the summing leg at its old current (I_m/10): nodes
n2 to n5 stayed at 9 mV.

Cause: in the dead state the leg pushed 0.25 uA into each side, and the otas'
fixed sinks (I_m/4 per side each, in triode near vss) pulled the same back:
the node stalled at a few mV, below where the reading otas' pairs turn on.

Fix: vsu back at 4/12 vdd; the leg carries I_m (20u/2u copy of pc2) and pushes
I_m/2 into each side; the otas' fixed sink share is I_m/8 (1.875u/4u), the
cmfb-controlled sink 0.875 I_m (13.125u/4u). benches/startup.sp after: 10.0,
9.9 and 10.0 us at tt, slow and fast (worst of codes 0, 16, 31). Cost: the
legs' current goes to vss through MSR in operation, 5 x 4.5 uA.
