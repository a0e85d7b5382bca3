* known_loop: a two-pole loop of known gain, for the tests
.subckt known_loop src load g1=1 g2=1 r1=1 c1=1 rs=1 cs=1 cl=1
* the load: gates and the amplifier behind them
CL load 0 {cl}
G1 mid 0 load 0 {g1}
R1 mid 0 {r1}
C1 mid 0 {c1}
* the driver into its diode
G2 0 src mid 0 {g2}
RS src 0 {rs}
CS src 0 {cs}
.ends known_loop
