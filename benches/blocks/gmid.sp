gm/ID sweep of sg13_hv_nmos and sg13_hv_pmos

* one device of each kind, source on bulk
.param lch=1u
XMN dn gn 0 0 sg13_hv_nmos w=10u l={lch} ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP dp gp 0 0 sg13_hv_pmos w=10u l={lch} ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VDN dn 0 0.8
VGN gn 0 0
VDP dp 0 -0.8
VGP gp 0 0
.control
set num_threads=1
* tools/gmid.py reads the gmid_<kind>_<L>.txt files written here.
foreach lc 0.5u 1u 2u 4u 8u
  alterparam lch=$lc
  reset
  * NMOS at |VDS| 0.8 V, and 0.9 V for gds
  alter VDN dc=0.8
  dc VGN 0 2.0 0.005
  alter VDN dc=0.9
  dc VGN 0 2.0 0.005
  let idn = -dc1.i(VDN)
  let gmn = deriv(idn)
  let gdsn = (-dc2.i(VDN) - idn)/0.1
  wrdata gmid_n_{$lc}.txt idn gmn gdsn
  * PMOS, the same
  alter VDP dc=-0.8
  dc VGP 0 -2.0 -0.005
  alter VDP dc=-0.9
  dc VGP 0 -2.0 -0.005
  let idp = dc3.i(VDP)
  let gmp = -deriv(idp)
  let gdsp = (dc4.i(VDP) - idp)/0.1
  wrdata gmid_p_{$lc}.txt idp gmp gdsp
  destroy all
end
.endc
.end
