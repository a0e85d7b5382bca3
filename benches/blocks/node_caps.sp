node_caps: cell loading of an integrating node
.param im=4.545u

* supply and bias
VDD vdd 0 {vdd}
XREF iref vdd 0 hostref
.include benches/hostref.sp
XBIAS iref nb iu ncas pcas pb vcm vsu 0 vdd 0 bias
XDIU iu iu 0 0 sg13_hv_nmos w=52u l=4u ng=52 as=10.18p ad=9.88p ps=74.36u pd=71.76u

* dac lines from its master diodes
XDPC pc2 pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
IPC pc2 0 {im}
XPNC nc2 pc2 vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDNC nc2 nc2 0 0 sg13_hv_nmos w=7.5u l=4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* ota, inputs and outputs held at a copy of vcm
EVH vh 0 vcm 0 1
VIP ip vh dc 0 ac 0
VIN in vh dc 0 ac 0
VOP op vh dc 0 ac 0
VON on vh dc 0 ac 0
XOTA ip in op on cmc nb pc2 nc2 ncas pcas vdd 0 ota
* its cmc from a cmfb on a node held at vcm
XCMF vcm vcm vcm cmc pc2 vsu vdd 0 cmfb

* cmfb inputs
VCP cp vh dc 0 ac 0
VCN cn vh dc 0 ac 0
XCM2 cp cn vcm cmc2 pc2 vsu vdd 0 cmfb

* buffer inputs, 2 pF per output side
VBP bp vh dc 0 ac 0
VBN bn vh dc 0 ac 0
XBUF bp bn bop bon pb vdd 0 buffer
XCLP bop 0 cap_cmim w=36.46u l=36.46u
XCLN bon 0 cap_cmim w=36.46u l=36.46u

.control
set num_threads=1
* tools/gen_ladder.py reads the printed figures by name and takes the
* capacitances off each node's cap_cmim.
let w0 = 2*pi*1e6

* ota input, Gm and its phase
alter VIP ac=0.5
alter VIN ac=-0.5
ac lin 1 1e6 1e6
let cin = imag(-i(VIP))/(w0*0.5)
let iod = i(VOP) - i(VON)
let gmr = real(iod)
let gmph = 180/pi*cph(iod)
print cin gmr gmph
echo "ota_cin_ff = $&cin"
alter VIP ac=0
alter VIN ac=0

* ota output
alter VOP ac=0.5
alter VON ac=-0.5
ac lin 1 1e6 1e6
let cout = imag(-i(VOP))/(w0*0.5)
let gout = real(-i(VOP))/0.5
print cout gout
alter VOP ac=0
alter VON ac=0

* cmfb input
alter VCP ac=0.5
alter VCN ac=-0.5
ac lin 1 1e6 1e6
let ccm = imag(-i(VCP))/(w0*0.5)
print ccm
alter VCP ac=0
alter VCN ac=0

* buffer input
alter VBP ac=0.5
alter VBN ac=-0.5
ac lin 1 1e6 1e6
let cbuf = imag(-i(VBP))/(w0*0.5)
print cbuf
.endc
.end
