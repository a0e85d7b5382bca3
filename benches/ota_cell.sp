ota cell bench: Gm against its formula at code 16
.param im=4.545u

* supply and bias
VDD vdd 0 {vdd}
XREF iref vdd 0 hostref
.include benches/hostref.sp
XBIAS iref nb iu ncas pcas pb vcm vsu 0 vdd 0 bias

* dac unit diode
XDIU iu iu 0 0 sg13_hv_nmos w=52u l=4u ng=52 as=10.18p ad=9.88p ps=74.36u pd=71.76u

* pc2, the dac's master at code 16
XDPC pc2 pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
IPC pc2 0 {im}

* nc2 and cmc, I_m/2 each into 7.5u/4u diodes
XPNC nc2 pc2 vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDNC nc2 nc2 0 0 sg13_hv_nmos w=7.5u l=4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XPCM cmc pc2 vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDCM cmc cmc 0 0 sg13_hv_nmos w=7.5u l=4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* inputs and outputs about a copy of vcm
EVH vh 0 vcm 0 1
EIP inp vh vd 0 0.5
EIN inn vh vd 0 -0.5
VD vd 0 0
VOP outp vh 0
VON outn vh 0

* ota, supplied through an ammeter
VDDO vdd vdda 0
XOTA inp inn outp outn cmc nb pc2 nc2 ncas pcas vdda 0 ota

* I_C2 from a copy of the tail MT
XRT rt pc2 vdd vdd sg13_hv_pmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
VRT rt vt 0
VT vdd vt 0.8 $ drain 0.8 V under vdd, where the tail sits

* R_ref, an rppd of R1's size
* R_ref must keep R1's size in cells/ota.sp. The sheet, the currents and the
* temperature then drop out of gm_ratio, and R1's drawn length stays in it
* (doc/notes/ota-layout-row.md).
XRREF ra 0 0 rppd w=1u l=142u b=0
VRA ra 0 0.1

* U_T at the run's temperature
BUT ut 0 V = 8.617333e-5*(temper + 273.15)

.control
set num_threads=1
dc VD -0.005 0.005 0.005
let iod = i(VOP) - i(VON)
let gm = (iod[2] - iod[0])/0.01
op
let ivdd = i(VDDO)
let ic2 = i(VRT)
let ic1 = (ivdd - ic2)/2
let rref = 0.1/(-i(VRA))
* the pair's slope factor (doc/notes/body-effect-req.md)
let nbody = 1.23
* gm_ratio = Gm over I_C2/(I_C1 R_eq), R_eq = n R_ref + 2 n U_T/I_C1
let norm = dc1.gm*rref*ic1/ic2
let req = nbody*rref + 2*nbody*v(ut)/ic1
let ratio = dc1.gm*ic1*req/ic2
let req_kohm = req/1e3
let gm_us = dc1.gm*1e6
let ic1_ua = ic1*1e6
let ic2_ua = ic2*1e6
let rref_kohm = rref/1e3
echo "gm_us = $&gm_us"
echo "ic1_ua = $&ic1_ua"
echo "ic2_ua = $&ic2_ua"
echo "rref_kohm = $&rref_kohm"
echo "req_kohm = $&req_kohm"
echo "gm_norm = $&norm"
echo "gm_ratio = $&ratio"
.endc
.end
