# The model read the edge 6.3 % high on the drawn macro

Seen: the model bench at tt on the first drawn macro (scratch configuration
of the command benches, work tree of 2026-12-25) read the edge at
1.0523 MHz on the model against 0.9899 MHz on the extracted macro: 6.30 %,
over model_edge's 3 %. With the drawn wiring added to the model ladder it
read 2.22 %.

Cause: the model ladder (lectrimladder/modelrun.py) is top/ladder.sp on the
model ota. Once the drawn macro replaced the CW estimate lines, it carried
no wiring at all, while the extraction found 250 to 520 fF a node side
beyond the cells. The first correction counted each wiring capacitor once on
each of its nets, as if to ground; but the extraction holds 62 to 87 fF
between a node's p and n nets (and 32 to 107 fF between their top plates),
which the differential signal sees twice, and a capacitor between a node and
its own top plate, which it does not see at all.

Fix: lectrimladder/wiring.py weighs each capacitor by what it does to the
differential node: 0 within one side, 2 to the same node's other side, 1 to
anything else, and takes off the leaves' own pin wiring instance by
instance. The model bench adds each side's figure from its own run's
extracted netlist, and tools/gen_ladder.py --drawn sizes the caps from the
same figures. model_edge at tt then read 0.34 %.
