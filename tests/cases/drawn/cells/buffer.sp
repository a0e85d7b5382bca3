* buffer: its followers, for the tests
.subckt buffer inp inn outp outn pb vdd vss
XMSP vss inp outp outp sg13_hv_pmos w=10u l=1u ng=1
XMSN vss inn outn outn sg13_hv_pmos w=10u l=1u ng=1
.ends buffer
