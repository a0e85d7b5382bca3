node_caps: per-side capacitance that the cells put on an integrating node (tt)
* tools/gen_ladder.py reads this bench's figures and takes them off each node's
* cap_cmim (design review R1: parasitics computed, not guessed).
* One ota, one cmfb and the buffer, biased as in the macro; for each port pair
* a differential AC drive of +-0.5 V at 1 MHz; C per side = Im(I)/(w V), G per
* side = Re(I)/V. Also Gm and its phase at 1 MHz (excess phase of the cell).
.param im=4.545u
VDD vdd 0 {vdd}
IREF vdd iref 10u
XBIAS iref nb iu ncas pcas pb vcm vsu vdd 0 bias
XDIU iu iu 0 0 sg13_hv_nmos w=51.67u l=4u ng=6 as=7.423p ad=5.875p ps=43.68u pd=31.09u
* the dac's lines stood in for by its own master diodes fed by a bench current
XDPC pc2 pc2 vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=3.4p ad=3.8p ps=22.72u pd=20.76u
IPC pc2 0 {im}
XPNC nc2 pc2 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XDNC nc2 nc2 0 0 sg13_hv_nmos w=7.5u l=4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
* --- ota: inputs driven (ai), outputs held at vcm and driven (ao); the bench
* holds them from vh, a copy of vcm, so no DC current reaches the vcm divider
EVH vh 0 vcm 0 1
VIP ip vh dc 0 ac 0
VIN in vh dc 0 ac 0
VOP op vh dc 0 ac 0
VON on vh dc 0 ac 0
XOTA ip in op on cmc nb pc2 nc2 ncas pcas vdd 0 ota
* cmc for the ota: a cmfb whose node is a held pair at vcm
XCMF vcm vcm vcm cmc pc2 vsu vdd 0 cmfb
* --- cmfb input: its np/nn driven
VCP cp vh dc 0 ac 0
VCN cn vh dc 0 ac 0
XCM2 cp cn vcm cmc2 pc2 vsu vdd 0 cmfb
* --- buffer input, loaded with 2 pF per side
VBP bp vh dc 0 ac 0
VBN bn vh dc 0 ac 0
XBUF bp bn bop bon pb vdd 0 buffer
XCLP bop 0 cap_cmim w=36.46u l=36.46u
XCLN bon 0 cap_cmim w=36.46u l=36.46u
.control
set num_threads=1
let w0 = 2*pi*1e6
* ota input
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
alter VOP ac=0.5
alter VON ac=-0.5
ac lin 1 1e6 1e6
let cout = imag(-i(VOP))/(w0*0.5)
let gout = real(-i(VOP))/0.5
print cout gout
alter VOP ac=0
alter VON ac=0
alter VCP ac=0.5
alter VCN ac=-0.5
ac lin 1 1e6 1e6
let ccm = imag(-i(VCP))/(w0*0.5)
print ccm
alter VCP ac=0
alter VCN ac=0
alter VBP ac=0.5
alter VBN ac=-0.5
ac lin 1 1e6 1e6
let cbuf = imag(-i(VBP))/(w0*0.5)
print cbuf
.endc
.end
