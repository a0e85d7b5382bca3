bias cell bench: unit current at both ranges, and vcm

* supply and the host's reference
VDD vdd 0 {vdd}
XREF iref vdd 0 hostref
.include benches/hostref.sp
XDUT iref nb iu ncas pcas pb vcm vsu rng vdd 0 bias

* range pin through 10 kOhm, rng = 0 first
VRNG cr 0 0
RRNG cr rng 10k

* dac reference diode on iu
VIU iu iud 0
XDIU iud iud 0 0 sg13_hv_nmos w=52u l=4u ng=52 as=10.18p ad=9.88p ps=74.36u pd=71.76u

* M1R twin on vss, fed from pb like MPR
* vcm less its V_GS is the drop I R_x that the cell draws.
XGP g pb vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u
XG g g 0 0 sg13_hv_nmos w=18u l=0.5u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u

* vcm twin: MPR, M1R and R_x as the schematic draws them
XTP t pb vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u
XT t t ts 0 sg13_hv_nmos w=18u l=0.5u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u
XTR1 ts tr 0 rppd w=1u l=136.5u b=0
XTR2 tr 0 0 rppd w=1u l=136.5u b=0

.control
set num_threads=1
op
let iu_ua = 1e6*i(viu)
* the drawn drop over the intended one: the sheet and the current drop out
let vcm_drop_ratio = (v(vcm) - v(g))/(v(t) - v(g))
echo "iu_ua = $&iu_ua"
echo "vcm_drop_ratio = $&vcm_drop_ratio"
let vcm_drop_mv = 1000*(v(vcm) - v(g))
echo "vcm_drop_mv = $&vcm_drop_mv"
echo "vcm_v = $&v(vcm)"

* rng = 1: I_u scaled by k
set iu0 = "$&iu_ua"
alter VRNG dc=$&v(vdd)
op
let iu_r1_ua = 1e6*i(viu)
let range_ratio = iu_r1_ua/$iu0
echo "iu_r1_ua = $&iu_r1_ua"
echo "range_ratio = $&range_ratio"
.endc
.end
