opcheck: every ota's I_C1 and I_C2
.param b4=0 b3=0 b2=0 b1=0 b0=0 rng=0
.options method=gear reltol=1e-4

* source held at the macro's vcm
VSP sp mp 0
VSN sn mp 0
.include benches/fixture.sp

.control
set num_threads=1
foreach code 0 16 31
  if $code = 16
    alterparam b4=1
  end
  if $code = 31
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
  end
  reset
  save all
  foreach g g_in g_s g_21 g_12 g_32 g_23 g_43 g_34 g_54 g_45 g_l
    save @n.xdut.xladder.x{$g}.xm1.nsg13_hv_nmos[ids] @n.xdut.xladder.x{$g}.xmt.nsg13_hv_pmos[ids]
  end
  * A 30 us transient settles the macro, because an operating point alone is
  * not trusted here.
  tran 100n 30u
  * every ota's I_C1 (M1) and I_C2 (MT) at the end
  echo "code $code"
  let lo1 = 1e9
  let hi1 = 0
  let lo2 = 1e9
  let hi2 = 0
  foreach g g_in g_s g_21 g_12 g_32 g_23 g_43 g_34 g_54 g_45 g_l
    let ic1 = @n.xdut.xladder.x{$g}.xm1.nsg13_hv_nmos[ids]
    let ic2 = @n.xdut.xladder.x{$g}.xmt.nsg13_hv_pmos[ids]
    let n = length(ic1)
    let a = ic1[n-1]*1e6
    let b = ic2[n-1]*1e6
    echo "  ota $g: I_C1 $&a uA, I_C2 $&b uA"
    let lo1 = min(lo1, a)
    let hi1 = max(hi1, a)
    let lo2 = min(lo2, b)
    let hi2 = max(hi2, b)
  end

  * least and most of the eleven
  echo "ic1_min_ua_c$code = $&lo1"
  echo "ic1_max_ua_c$code = $&hi1"
  echo "ic2_min_ua_c$code = $&lo2"
  echo "ic2_max_ua_c$code = $&hi2"
  destroy all
end
.endc
.end
