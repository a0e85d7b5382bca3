# Codes 0 and 31 held under 6 % beyond 1.00 MHz

Seen: the code range spare was 3 % at fast (code 0 read 0.968 MHz) and 5 % at
slow (code 31 read 1.057 MHz) in the first landing (schematic), against the
6 % target.

Cause: the code moves the edge from 0.75 (code 0) to 1.21 (code 31) of code
16's at tt, while the process moves the untrimmed edge from about 0.83 (slow) to 1.22 (fast) of typical, so
the span of the trim (code 31 over code 0, 1.604 at tt) is only a little
wider than the spread of the process (fast over slow, 1.46). The best spare
that any centring can give at both ends is sqrt(1.604/1.46) - 1, which is
4.8 %.

Attempts:

1. Recentre the design edge. F_DESIGN in tools/gen_ladder.py moved from
   1.02 to 1.04 and then 1.047 MHz, so that code 0 at fast and code 31 at
   slow lie about equally far beyond 1.00 MHz. Result (signoff sim trim,
   --samples 0, schematic): code 0 at fast 0.9535 MHz (4.65 %), code 31 at
   slow 1.049 MHz (4.9 %).
2. Widen the Gm range. M3 to M6 at 1.5 times their width, deeper in weak
   inversion, raised code 31 over code 0 by 2.4 % (benches/blocks/ota_gm.sp,
   tt, schematic), but the ota's excess phase rose from 0.62 to 0.80 deg at
   1 MHz, which the ripple and last-peak targets cannot afford. Rejected and
   reverted.
3. Widen the dac. The dac's span (I_C2 from 0.7 to 1.3 of its code-16 value)
   is fixed by the specification, so a wider span is not open to the design.
   Reducing the compression of the Gm range instead costs about 30 % more
   lag, as attempt 2 shows.

Still missed: 4.65 % at fast and 4.9 % at slow (schematic). The figures on
the extracted core are in the README.
