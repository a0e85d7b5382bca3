# nc2 shorted to vss when the cap block grew

Seen: after the cap block was redrawn 294 um tall (layout/caps.py, p and n
mirrored), `make ladder` stopped at LVS: nc2, the otas' fixed-sink gate
line, was joined to vss (164 nmos in the layout against 165, 22 gates on
vss).

Cause: the block was centred on the ota column (279 um), so its top reached
7 um into the head gap above the column. The dac's nc2 pin comes down to
that gap on Metal5, and there it crossed the block's vss Metal5 plane.

Fix: the block stands no higher than the column's top; the head gap belongs
to the macro's head wiring alone. LVS matched again.
