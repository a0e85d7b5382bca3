# Ladder synthesis and sizing

## The LC prototype

The filter simulates the equal-terminated fifth-order elliptic LC ladder
(0.5 dB ripple, 50 dB stopband, Rs = RL = 1 ohm, passband edge at 1 rad/s):

```
Vs --Rs--+--( L2 || C2 )--+--( L4 || C4 )--+-- V5
         |                |                |
         C1               C3               C5   RL
```

lectrimladder.prototype computes the element values by Darlington synthesis
from scipy's elliptic response, so no value is copied from a table. With
H_e(s) = N(s)/D(s) from scipy.signal.ellip (odd order, H_e(0) = 1), equal
terminations give the ladder's transfer H = H_e/2, and

```
|S21|^2 = |2 H|^2 = |H_e|^2
F(s) F(-s) = D(s) D(-s) - N(s) N(-s)
Y_in = (D - F) / (D + F)
```

F is odd and has all its zeros on the jw axis (the passband maxima). It is
therefore found as s G(s^2), where G is the polynomial square root of
-F(s) F(-s) / s^2. Its sign is chosen so that Y_in grows as s C1 at infinity,
which places a shunt capacitor first.

Each transmission zero w_z is then removed by zero shifting. Part of the shunt
capacitor is taken out, so that the rest of the admittance vanishes at j w_z.
The series tank L || C that resonates at w_z follows. Its 1/C is the residue
of the remaining impedance at j w_z, and L = 1/(w_z^2 C). After both tanks,
what is left must be s C5 + 1/RL. For equal terminations both orders of the
two zeros give positive values, each the mirror image of the other, and the
higher zero is placed in the first tank (L2 || C2).

ladder_response() solves the LC ladder by nodal analysis. The tests check it
against half of scipy's elliptic response to within 1e-6.

## The gm-C graph

Five integrating nodes and eleven equal transconductors Gm replace the LC
ladder. Gm is counted on the differential output current (design review R1),
so each node's capacitance per side carries the prototype value,
g_k Gm/omega_p, and not twice it. At Gm = 25 uS and a 1 MHz edge, g_k = 1 is
3.98 pF.

The node equations, in single-ended-equivalent form with go a parasitic output
conductance at every node, are:

```
n1: s c1 V1 + s c2 (V1 - V3)                  = Gm (Vin - V1 - V2) - go V1
n2: s l2 V2                                   = Gm (V1 - V3)       - go V2
n3: s c3 V3 + s c2 (V3 - V1) + s c4 (V3 - V5) = Gm (V2 - V4)       - go V3
n4: s l4 V4                                   = Gm (V3 - V5)       - go V4
n5: s c5 V5 + s c4 (V5 - V3)                  = Gm (V4 - V5)       - go V5
```

sfg_response() solves them for V5/Vin. With go = 0 it matches the ideal
response to within 1e-6. With go > 0 it shows how loss sags the last passband
peak about three times faster than the valley near 0.85 of the edge, which is
the effect that design review R7 watches.

## Node capacitors in top/ladder.sp

tools/gen_ladder.py writes top/ladder.sp from the prototype and from the cells'
loading, which benches/blocks/node_caps.sp measures at tt, code 16. You
regenerate it with `make ladder`, which extracts the ota and cmfb, runs
node_caps.sp on them and then the generator. Changes belong in the generator
or the cells, not in top/ladder.sp.

The grounded cap_cmim of node k is its per-side value less what the cells and
the routing already put there:

```
C_mim = g_k Gm/omega_p - (n_out Cout + n_in Cin + C_cmfb + C_buffer + n_pins C_wire)
```

Here n_out and n_in are the ota outputs and inputs on the node, C_buffer
counts at n5 only, and C_wire is the routing between cells (about 10 fF a
pin). The floating capacitors (C2 between n1 and n3, C4 between n3 and n5)
keep their prototype values, because the parasitics all go to ground. Each
cap_cmim is drawn square, with the side a that solves
1.5 fF/um^2 a^2 + 4 x 40 aF/um a = C.

## Phase lead

The ota's Gm lags by phi at 1 MHz (doc/notes/excess-phase.md). A resistor R in
series with a capacitor C makes its admittance s C/(1 + s R C), which is
s C (1 - s R C) well below the corner, a lead that cancels a lag of
tau = phi/omega_p. At a grounded node only C_mim carries the resistor, while
the node's total is C_t, so

```
Y = s C_t - s^2 R C_mim^2 = s C_t (1 - s tau)   with   R = tau C_t / C_mim^2
```

and for a floating capacitor R = tau / C. Only LEAD_SHARE of the measured lag
is cancelled (doc/notes/excess-phase.md), and each resistor is split between
rsil and rppd so that the lead follows the lag over temperature
(doc/notes/lead-tracking.md).
