dac block bench: all 32 codes

* code and its bits
.param code=16
.param iu_nom=4.5u
* bit k = floor(code/2^k) mod 2
.param b4='floor(code/16)-2*floor(code/32)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b0='code-2*floor(code/2)'

* supply, the dac's own pin through an ammeter
VDD vdd 0 {vdd}
VSUP vdd vddd 0

* unit current, as from the bias block
IIU vdd iu {iu_nom}

* ncas line as the bias block makes it
* No source sits on ncas itself. A diode twin of the cascodes stands on an NMOS
* in triode, so the twin's source sits near 0.5 V as the cascodes' do.
INC vdd ncas 4.5u
XB1 ncas ncas nb  0 sg13_hv_nmos w=51.67u l=1u ng=52 as=10.12p ad=9.817p ps=74.02u pd=71.43u $ the cascodes' 0.087 A/m
XB2 nb   ncas 0   0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code pins through 10 kOhm
VC4 c4 0 {vdd*b4}
VC3 c3 0 {vdd*b3}
VC2 c2 0 {vdd*b2}
VC1 c1 0 {vdd*b1}
VC0 c0 0 {vdd*b0}
RC4 c4 d4 10k
RC3 c3 d3 10k
RC2 c2 d2 10k
RC1 c1 d1 10k
RC0 c0 d0 10k

XDUT d4 d3 d2 d1 d0 iu ncas pc2 nc2 vddd 0 dac

* loads, two ota tails on pc2 and a sink copy on nc2
XT1 t1 pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XT2 t2 pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
RT1 t1 m1 10k
RT2 t2 m2 10k
VT1 m1 0 {vdd/2}
VT2 m2 0 {vdd/2}
XS1 s1 nc2 0 0 sg13_hv_nmos w=3.75u l=4u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u $ I_m/4, twice an ota's fixed sink
RS1 m3 s1 10k
VS1 m3 0 {vdd/2}

.control
set num_threads=1
set noaskquit

* one operating point per code
setplot new
set keep = $curplot
let im = vector(32)*0
let ic2a = vector(32)*0
let ic2b = vector(32)*0
let isk = vector(32)*0
let idac = vector(32)*0
let vpc2 = vector(32)*0
let vncas = 0
let i_u = 0
echo "code  i_m_ua   i_m/i_u  i_c2a_ua  i_c2b_ua  i_sink_ua  i_dac_ua  pc2_v"
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  op
  let t_im = abs(@n.xdut.xmp.nsg13_hv_pmos[ids])
  let t_a = i(VT1)
  let t_b = i(VT2)
  let t_s = -i(VS1)
  let t_d = i(VSUP)
  let t_p = v(pc2)
  let t_n = v(ncas)
  let t_u = @IIU[current]
  set op = $curplot
  setplot $keep
  let im[$c] = {$op}.t_im
  let ic2a[$c] = {$op}.t_a
  let ic2b[$c] = {$op}.t_b
  let isk[$c] = {$op}.t_s
  let idac[$c] = {$op}.t_d
  let vpc2[$c] = {$op}.t_p
  let vncas = {$op}.t_n
  let i_u = {$op}.t_u
  destroy $op
  let p1 = im[$c]*1e6
  let p2 = im[$c]/i_u
  let p3 = ic2a[$c]*1e6
  let p4 = ic2b[$c]*1e6
  let p5 = isk[$c]*1e6
  let p6 = idac[$c]*1e6
  let p7 = vpc2[$c]
  echo "$c  $&p1  $&p2  $&p3  $&p4  $&p5  $&p6  $&p7"
end

* summary, end-point LSB
* The drawn ratios to code 16 are 36/52 = 0.6923 (code 0) and 67/52 = 1.2885 (code 31).
let lsb = (im[31] - im[0])/31
let step = im[1,31] - im[0,30]
let dnl = step/lsb - 1
let dnl_abs = abs(dnl)
let dnl_max_lsb = vecmax(dnl_abs)
let inl = (im - im[0])/lsb - vector(32)
let inl_max_lsb = vecmax(abs(inl))
let step_min_lsb = vecmin(step)/lsb
let monotonic = step_min_lsb gt 0
let i_m_code0_ua = im[0]*1e6
let i_m_code16_ua = im[16]*1e6
let i_m_code31_ua = im[31]*1e6
let ratio_code0 = im[0]/im[16]
let ratio_code31 = im[31]/im[16]
let lsb_na = lsb*1e9
let i_m16_over_i_u = im[16]/i_u
let tail_copy_ratio = (ic2a[16] + ic2b[16])/(2*im[16])
let sink_copy_ratio = isk[16]/(im[16]/4)
let i_dac_code16_ua = idac[16]*1e6
let i_dac_max_ua = vecmax(idac)*1e6
let i_u_ua = i_u*1e6
* dac's own pin plus I_u (the bias block's ncas branch not counted)
let i_total_code16_ua = i_dac_code16_ua + i_u_ua
let ncas_v = vncas
echo
echo "summary"
echo "i_m_code0_ua = $&i_m_code0_ua"
echo "i_m_code16_ua = $&i_m_code16_ua"
echo "i_m_code31_ua = $&i_m_code31_ua"
echo "ratio_code0 = $&ratio_code0"
echo "ratio_code31 = $&ratio_code31"
echo "i_m16_over_i_u = $&i_m16_over_i_u"
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "monotonic = $&monotonic"
echo "tail_copy_ratio = $&tail_copy_ratio"
echo "sink_copy_ratio = $&sink_copy_ratio"
echo "i_dac_code16_ua = $&i_dac_code16_ua"
echo "i_dac_max_ua = $&i_dac_max_ua"
echo "i_u_ua = $&i_u_ua"
echo "i_total_code16_ua = $&i_total_code16_ua"
echo "ncas_v = $&ncas_v"

* ncas window at code 16
* The sweep of the ncas branch's feed passes 4.5 uA at point 224. The window is
* the span of ncas over which I_m stays within 2 % of its value above; its slope
* is a common gain error only.
alterparam code=16
reset
save v(ncas) @n.xdut.xmp.nsg13_hv_pmos[ids]
dc INC 0.02u 60u 0.02u
let imw = abs(@n.xdut.xmp.nsg13_hv_pmos[ids])
let vn = v(ncas)
let ok = abs(imw/{$keep}.im[16] - 1) lt 0.02
let ncas_lo_v = vecmin(vn*ok + 10*(1 - ok))
let ncas_hi_v = vecmax(vn*ok)
let ncas_sweep_lo_v = vecmin(vn)
let ncas_sweep_hi_v = vecmax(vn)
let i_m_slope_pct_per_v = 100*(imw[225] - imw[223])/(vn[225] - vn[223])/imw[224]
echo "ncas_sweep_v $&ncas_sweep_lo_v .. $&ncas_sweep_hi_v"
echo "ncas_lo_v = $&ncas_lo_v"
echo "ncas_hi_v = $&ncas_hi_v"
echo "i_m_slope_pct_per_v = $&i_m_slope_pct_per_v"
.endc
.end
