# Sizing the cmfb

The cmfb is a differential-difference amplifier. Two PMOS pairs, each with
its own tail, compare np with vcm (MA1/MA2) and nn with vcm (MB1/MB2). No
resistor senses the node, so the floating and grounded capacitors see only
gates. The vcm-gated halves sum into the output diode MD, whose gate is cmc.
When the node's common mode rises, MA2 and MB2 take more of their tails, cmc
rises, and the otas' controlled sinks (MK, 1.75 times MD) pull the node back.
The feedback passes through one high-impedance node, the integrating node
itself, which is the loop's dominant pole.

At balance cmc carries I_m/2. I_m comes from the dac's pc2 line, so the cmfb
follows the code as the ota tails and sinks do.

| device | size | current | why |
|---|---|---|---|
| MTA, MTB | 10u/2u | I_m/2 each | half the dac's 20u/2u master |
| MA1, MA2, MB1, MB2 | 8u/2u | I_m/4 = 1.14 uA | 0.14 A/m and gm/ID about 13 hold the common mode within a few mV; long for offset |
| MD | 7.5u/4u | I_m/2 | 0.30 A/m and L = 4 um, like the sinks it drives |
| MDD | 7.5u/4u | I_m/2 | the same diode on the other halves, so both sides see equal V_SD |
| MSU | 20u/2u | I_m | start-up leg, a copy of pc2 |
| MPP, MPN | 4u/2u | I_m/2 each | the leg's current, back into np and nn in equal halves |

## Start-up leg

MSP and MSN compare the node's two sides with vsu, about 0.3 V under vcm,
against MSR. While the node is low they take the leg's current. Their drains
are summed at k, so only the node's common mode is sensed, and the current
returns through an NMOS mirror (8u/4u) and a PMOS mirror (8u/2u) as two equal
halves into np and nn.

In operation MSR takes nearly all of the leg's current. What leaks (a few nA
at 105 C and 2.7 V) is a common-mode current that the loop absorbs, and the
summing keeps it from loading the differential signal. A diode-connected leg
did load it (doc/notes/startup-leg-loss.md).

The leg must out-pull the otas' fixed sinks with the node near vss, where
those sinks hold a dead node down. Each fixed sink takes I_m/8 per side, so
the three otas that drive n1 take 0.375 I_m against the leg's I_m/2 per side.
