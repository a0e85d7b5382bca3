buffer block bench: gain, bandwidth and level shift

* supply and bias
VDD vdd 0 {vdd}
XREF iref vdd 0 hostref
.include benches/hostref.sp
XBIAS iref nb iu ncas pcas pb vcm vsu 0 vdd 0 bias

* dac unit diode
XDIU iu iu 0 0 sg13_hv_nmos w=52u l=4u ng=52 as=10.18p ad=9.88p ps=74.36u pd=71.76u

* inputs about a copy of vcm, as the ladder's n5 sits
EVH vh 0 vcm 0 1
EIP inp vh vd 0 0.5
EIN inn vh vd 0 -0.5
VD vd 0 dc 0 ac 1

XBUF inp inn outp outn pb vdd 0 buffer

* next stage, 2 pF per side
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u

.control
set num_threads=1

* level shift and tail current
op
let shift_v = (v(outp) + v(outn))/2 - v(vcm)
let itail_ua = abs(@n.xbuf.xmt1.nsg13_hv_pmos[ids])*1e6
echo "shift_v = $&shift_v"
echo "itail_ua = $&itail_ua"

* gain at 100 kHz and its -3 dB frequency
ac dec 50 1e4 1e9
let hd = db(v(outp) - v(outn))
meas ac g100k find hd at=1e5
let lim = g100k - 3
meas ac f3 when hd=lim fall=1
let gain_db = g100k
let f3db_mhz = f3/1e6
echo "gain_db = $&gain_db"
echo "f3db_mhz = $&f3db_mhz"

* large-signal gain over a 50 mV step
dc VD -0.025 0.025 0.025
let vo = v(outp) - v(outn)
let gain_dc_db = 20*log10((vo[2] - vo[0])/0.05)
echo "gain_dc_db = $&gain_dc_db"
.endc
.end
