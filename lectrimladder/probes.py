"""The macro's inner nets that the command benches probe."""

# integrating nodes 1 to 5: each node's two sides and its common-mode line,
# nets of lectrimladder named alike in the schematic and the drawn macro
NODES = range(1, 6)
SIDES = {k: (f"n{k}p", f"n{k}n") for k in NODES}
CMC = {k: f"cmc{k}" for k in NODES}

# the macro's instance in every bench, and the probe of each inner net
DUT = "xdut"
PROBES = {net: f"{DUT}.{net}" for k in NODES for net in (*SIDES[k], CMC[k])}
