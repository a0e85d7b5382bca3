dac cell bench: I_m over the drawn finger ratios at all 32 codes

* code and its bits
.param code=0
* bit k = floor(code/2^k) mod 2
.param b4='floor(code/16)-2*floor(code/32)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b0='code-2*floor(code/2)'

* supply and bias, iu through an ammeter
VDD vdd 0 {vdd}
XREF iref vdd 0 hostref
.include benches/hostref.sp
XBIAS iref nb iub ncas pcas pb vcm vsu 0 vdd 0 bias
.include cells/bias.sp
VIU iub iu 0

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

XDUT d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd 0 dac

* I_m, read from a copy of the master diode with its drain held at pc2
XMQ q pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
EQ qh 0 pc2 0 1
VQ qh q 0

* ladder loads, each kind lumped in one device of its finger size
* 11 ota tails of 80u/4u, 5 cmfbs' two 20u/4u tails and 40u/4u start-up copy,
* 22 fixed sinks of 1.875u/4u. Tail and sink drains sit where the ladder's do.
XLT t pc2 vdd vdd sg13_hv_pmos w=880u l=4u ng=88 as=170.2p ad=167.2p ps=934.04u pd=913.44u $ 11 x 80u
XLC t pc2 vdd vdd sg13_hv_pmos w=400u l=4u ng=40 as=79p ad=76p ps=435.8u pd=415.2u $ 5 x (2 x 20u + 40u)
VT t 0 {vdd-1}
XLS s nc2 0 0 sg13_hv_nmos w=41.25u l=4u ng=22 as=8.4p ad=7.838p ps=53.96u pd=49.61u $ 22 x 1.875u
VS s 0 1

.control
set num_threads=1
set noaskquit

* one operating point per code
setplot new
set keep = $curplot
let im = vector(32)*0
let iu = vector(32)*0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  op
  let t_m = -i(VQ)
  let t_u = i(VIU)
  set op = $curplot
  setplot $keep
  let im[$c] = {$op}.t_m
  let iu[$c] = {$op}.t_u
  destroy $op
end

* figures
* Unit fingers give I_m = (36 + code)/52 I_u.
let ratio_code0 = im[0]/(36/52*iu[0])
let ratio_code31 = im[31]/(67/52*iu[31])
let ratio_code16 = im[16]/iu[16]
let lsb = (im[31] - im[0])/31
let step = im[1,31] - im[0,30]
let step_min_lsb = vecmin(step)/lsb
let step_max_lsb = vecmax(step)/lsb
let inl = (im - im[0])/lsb - vector(32)
let inl_max_lsb = vecmax(abs(inl))
let i_m_code0_ua = im[0]*1e6
let i_m_code16_ua = im[16]*1e6
let i_m_code31_ua = im[31]*1e6
let i_u_ua = iu[16]*1e6
echo "ratio_code0 = $&ratio_code0"
echo "ratio_code31 = $&ratio_code31"
echo "ratio_code16 = $&ratio_code16"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "i_m_code0_ua = $&i_m_code0_ua"
echo "i_m_code16_ua = $&i_m_code16_ua"
echo "i_m_code31_ua = $&i_m_code31_ua"
echo "i_u_ua = $&i_u_ua"
.endc
.end
