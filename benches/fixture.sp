* fixture: the macro as the row benches drive it
* The harness, the schematic macro (signoff drops it for the drawn one) and
* the operating-point guess. The including deck defines .param b4..b0 and
* rng and the source's two sides, sp and sn, about mp.
.include benches/harness.sp
.include top/lectrimladder.sp
.include benches/nodeset.sp
