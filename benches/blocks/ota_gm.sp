ota block bench: Gm against I_C2 at codes 0, 16 and 31
.param im=4.545u icode=1

* supply and bias
VDD vdd 0 {vdd}
XREF iref vdd 0 hostref
.include benches/hostref.sp
XBIAS iref nb iu ncas pcas pb vcm vsu 0 vdd 0 bias

* dac unit diode
XDIU iu iu 0 0 sg13_hv_nmos w=52u l=4u ng=52 as=10.18p ad=9.88p ps=74.36u pd=71.76u

* pc2, the dac's master at I_m times the code's factor
XDPC pc2 pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4
IPC pc2 0 {im*icode}

* nc2 and cmc, I_m/2 each into 7.5u/4u diodes
XPNC nc2 pc2 vdd vdd sg13_hv_pmos w=20u l=4u ng=2
XDNC nc2 nc2 0 0 sg13_hv_nmos w=7.5u l=4u ng=1
XPCM cmc pc2 vdd vdd sg13_hv_pmos w=20u l=4u ng=2
XDCM cmc cmc 0 0 sg13_hv_nmos w=7.5u l=4u ng=1

* inputs about a copy of vcm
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
echo "code   I_C2 uA   I_C1 uA   R_eq kOhm   I_C2/(I_C1 R_eq) uS   Gm sim uS   sim/eq"
foreach code 0 16 31
  * I_m factor of the code
  if $code = 0
    alterparam icode=0.6935
  end
  if $code = 16
    alterparam icode=1.0
  end
  if $code = 31
    alterparam icode=1.2865
  end
  reset
  save all @n.xota.xm1.nsg13_hv_nmos[ids] @n.xota.xm2.nsg13_hv_nmos[ids] @n.xota.xmt.nsg13_hv_pmos[ids]
  * Gm from the output, R_eq from the pair itself (2/gm and body effect included)
  dc VD -0.02 0.02 0.002
  let iod = i(VOP) - i(VON)
  let d12 = @n.xota.xm1.nsg13_hv_nmos[ids] - @n.xota.xm2.nsg13_hv_nmos[ids]
  let gsim = deriv(iod)
  let g12 = deriv(d12)
  let mid = 10
  let ic2 = @n.xota.xmt.nsg13_hv_pmos[ids][mid]
  let ic1 = (@n.xota.xm1.nsg13_hv_nmos[ids][mid] + @n.xota.xm2.nsg13_hv_nmos[ids][mid])/2
  * the pair's current swing per side is i = v/R_eq, and I1 - I2 = 2i
  let req = 2/g12[mid]
  let geq = ic2/(ic1*req)
  let gs = gsim[mid]
  let ratio = gs/geq
  let a = ic2*1e6
  let b = ic1*1e6
  let c = req/1e3
  let d = geq*1e6
  let e = gs*1e6
  echo "$code   $&a   $&b   $&c   $&d   $&e   $&ratio"
  destroy all
end
.endc
.end
