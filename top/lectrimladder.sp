* lectrimladder: the macro. Fully differential fifth-order elliptic gm-C
* low-pass, 1.00 MHz edge after trim, -6 dB DC gain.
* Pins: inp inn (signal, common mode vcm, driven through 1 kOhm per side),
*       outp outn (each drives 2 pF), vcm (out: 5/12 vdd, high impedance),
*       iref (10 uA pushed in from vdd), d4..d0 (static trim code),
*       vdd vss (2.7 to 3.6 V).
* Needs the leaf cells (cells/*.sp); includes top/core.sp.
.include top/core.sp
.subckt lectrimladder inp inn outp outn vcm iref d4 d3 d2 d1 d0 vdd vss
Xcore inp inn outp outn vcm iref d4 d3 d2 d1 d0
+ cmc1 cmc1 cmc2 cmc2 cmc3 cmc3 cmc4 cmc4 cmc5 cmc5 vdd vss core
.ends lectrimladder
