ota block bench: Gm = I_C2/(I_C1 R_eq) against I_C2 at codes 0, 16 and 31
* The ota alone, fed by the bias block (nb, ncas, pcas, vcm), with the dac's
* pc2/nc2 lines and the cmfb's cmc diode stood in for by the same diodes fed by
* a bench current; outputs held at vcm by the bench. A DC sweep of the differential
* input gives Gm (slope at 0) and the linear range; the operating point gives
* gm of M1 for R_eq = R1 + 2/gm1, with R1 read from the rppd's own current.
.param im=4.545u icode=1
VDD vdd 0 {vdd}
IREF vdd nb 10u
XBIAS nb iu ncas pcas pb vcm vsu vdd 0 bias
* the dac's unit diode takes iu
XDIU iu iu 0 0 sg13_hv_nmos w=51.67u l=4u ng=6
* pc2: the dac's master diode carrying I_m x code factor
XDPC pc2 pc2 vdd vdd sg13_hv_pmos w=20u l=2u ng=2
IPC pc2 0 {im*icode}
* nc2 and cmc: I_m/2 each into 7.5u/4u diodes
XPNC nc2 pc2 vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XDNC nc2 nc2 0 0 sg13_hv_nmos w=7.5u l=4u ng=1
XPCM cmc pc2 vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XDCM cmc cmc 0 0 sg13_hv_nmos w=7.5u l=4u ng=1
* inputs and outputs about vh, a copy of vcm, so no DC current reaches the
* vcm divider
EVH vh 0 vcm 0 1
EIP inp vh vd 0 0.5
EIN inn vh vd 0 -0.5
VD vd 0 0
* outputs held at vcm
VOP outp vh 0
VON outn vh 0
XOTA inp inn outp outn cmc nb pc2 nc2 ncas pcas vdd 0 ota
.control
set num_threads=1
foreach code 0.6935 1.0 1.2865
  alterparam icode=$code
  reset
  op
  let gm1 = @n.xota.xm1.nsg13_hv_nmos[gm]
  let i1 = -@n.xota.xm1.nsg13_hv_nmos[ids]
  let r1 = (v(xota.s1) - v(xota.s2)) / 1e-12
  print v(vcm) v(vsu) v(ncas) v(pcas) v(iu) v(xota.s1) v(xota.x1) v(xota.vls) v(xota.t) v(xota.y1) v(xota.z1) v(cmc) v(nc2) v(pc2)
  print @n.xota.xm1.nsg13_hv_nmos[ids] @n.xota.xm3.nsg13_hv_pmos[ids] gm1
  print i(VOP) i(VON) -i(VDD)
  dc VD -0.6 0.6 0.005
  let iod = i(VOP) - i(VON)
  let gmv = deriv(iod)
  meas dc gm0 find gmv at=0
  meas dc io_p3 find iod at=0.108
  print gm0 io_p3
end
.endc
.end
