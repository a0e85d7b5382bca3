# Sizing the dac

The dac sets the master current I_m from the unit current I_u = 4.5 uA of
the bias cell:

    I_m = I_u (36 + code)/52,    code = 16 d4 + 8 d3 + 4 d2 + 2 d1 + d0

| code | I_m |
|---|---|
| 0 | 0.692 I_u |
| 16 | 1.000 I_u (4.5 uA) |
| 31 | 1.288 I_u |

The first cut put MREF at 52 fingers of 0.994 um and the fixed cell at
36.17 um, for 0.7 and 1.3 exactly. Drawn as one common-centroid array, every
finger is the same 1 um unit, so the ratios are the finger counts (design
review R19): 52 in MREF, 36 fixed, 31 switched.

I_m flows in the PMOS master diode MP on pc2. Each ota tail copies it twice
(I_C2 = 2 I_m) and the two tails of a cmfb together copy it once. One finger
of the master feeds the NMOS diode MN2 on nc2 at I_m/2, and each ota's fixed
sink (1.875u/4u) copies I_m/8 from it.

## Sinks and cascodes

Every sink is an L = 4 um NMOS finger of the unit width (1.0 um) at the
reference diode's density, 0.087 A/m (gm/ID 15.5, V_GS 0.63 V at tt), so all
ratios are set by finger counts and 1 LSB = I_u/52 = 86.5 nA. The
reference diode MREF has 52 fingers and the fixed cell 36, which always flow
into the master.

Each sink is cascoded by an L = 1 um NMOS of the same finger width (0.087 A/m,
gm/ID about 23). Its source sits at ncas - V_GS,cas (about 0.5 V), so the sink
keeps its V_DS while the steering node moves between its two states.

## Steering

The switch pair of bit k shares the source yk. The signal switch MWk has its
gate on dk, and the dump switch MDk has its gate on pc2 = vdd - |V_GS,MP|
(about vdd - 0.8 V). With dk = vdd the signal gate is 0.8 V higher, which in
weak inversion leaves exp(-0.8/(n U_T)) < 1e-7 of the unit in the dump. With
dk = vss, MWk is off and the dump returns the unit to vdd. The switches carry
the sinks' density, so every bit's yk sits at the same voltage in the same
state. The total sink current is 1.3 I_u at every code, and the code moves
only its split between pc2 and vdd.

## Master and nc2 line

The master MP carries I_m = 4.5 uA at code 16 in 20u/2u (0.225 A/m, gm/ID about 10,
|V_GS| 0.81 V), the same two 10 um fingers as each ota tail. The nc2 diode MN2
has two 3.75 um fingers at L = 4 um (0.30 A/m, gm/ID about 10).

Every MOS states its junction areas and perimeters from the kit's finger
formulas (end diffusion 0.34 um, shared diffusion 0.38 um), written by
tools/junctions.py, so no device runs with zero areas.
