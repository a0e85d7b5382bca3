"""lectrimladder: fifth-order elliptic gm-C channel-select filter, 1.00 MHz edge.

prototype  the elliptic LC prototype, its gm-C signal-flow graph, ideal curves
measure    edge, ripple, attenuation, IM3 and noise from ngspice results
trim       the production trim search on the probe sweeps' edge
plot       the datasheet's curves
"""
