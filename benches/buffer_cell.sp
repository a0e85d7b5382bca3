buffer cell bench: gain and offset into the next stage

* supply, the host's reference and bias
VDD vdd 0 {vdd}
XREF iref vdd 0 hostref
XBIAS iref nb iu ncas pcas pb vcm vsu 0 vdd 0 bias
.include benches/hostref.sp

* dac reference diode, the load of iu
XDIU iu iu 0 0 sg13_hv_nmos w=52u l=4u ng=52 as=10.18p ad=9.88p ps=74.36u pd=71.76u

* inputs about a copy of vcm, as the ladder's n5 sits
EVH vh 0 vcm 0 1
EIP inp vh vd 0 0.5
EIN inn vh vd 0 -0.5
VD vd 0 dc 0 ac 1

XDUT inp inn outp outn pb vdd 0 buffer

* next stage, 2 pF per side
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u

.control
set num_threads=1
save outp outn vcm pb

* offset with both inputs at vcm
op
let offset = 1000*abs(v(outp) - v(outn))
echo "offset_mv = $&offset"

* gain at 100 kHz
ac lin 1 100k 100k
let gain_db = db(v(outp) - v(outn))
echo "gain_db = $&gain_db"
.endc
.end
