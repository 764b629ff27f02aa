* H-bridge block bench: one cathodic-first pulse into 10 kOhm and 1 kOhm

.include $ROOT/analog/switch_array.spice

* vectors the measurements use
.save v(hs1) v(hs2) v(ls1) v(ls2) v(sd) v(dump) v(hs2_c) v(dl_a) v(dl_b) i(vdd_a) i(vret_c)
.save v(xa.xsh1.inb) v(xa.xsh2.inb) v(xa.xssd.inb) v(xa.xsl1.inb) v(xa.xsl2.inb) v(xa.xsdu.inb)
.save v(xb.xsh1.inb) v(xb.xsh2.inb) v(xb.xssd.inb) v(xb.xsl1.inb) v(xb.xsl2.inb) v(xb.xsdu.inb)
.save v(xc.xsh1.inb) v(xc.xsh2.inb) v(xc.xssd.inb) v(xc.xsl1.inb) v(xc.xsl2.inb) v(xc.xsdu.inb)

.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 itl1=1000
.nodeset v(xa.vgh)=2.7 v(xb.vgh)=2.7 v(xc.vgh)=2.7 v(xa.vgl)=0.8 v(xb.vgl)=0.8 v(xc.vgl)=0.8
.nodeset v(stim_a)={vdd} v(ret_a)={vdd} v(stim_b)={vdd} v(ret_b)={vdd} v(stim_c)={vdd}

* supplies, one VDD source for each copy
Vvddl vddl 0 {vddl}
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd}
Vdd_c vdd_c 0 {vdd}

* rail bias, 1 uA sunk as the bias block does
Ibr_a ibr_a 0 1u
Rbr_a ibr_a 0 100meg
Ibr_b ibr_b 0 1u
Rbr_b ibr_b 0 100meg
Ibr_c ibr_c 0 1u
Rbr_c ibr_c 0 100meg

* controls behind 1 kOhm, 2 ns edges
* IDLE to 64.5 us (the first 60 us let the rails settle), ARM to 80.5, CATH to 131.5,
* IP to 140.5, ANOD to 191.5, DIS to 211.5, then IDLE
Vhs1 hs1_s 0 PWL(0 {vddl} 64.5u {vddl} 64.502u 0 140.5u 0 140.502u {vddl})
Vhs2 hs2_s 0 PWL(0 {vddl} 140.5u {vddl} 140.502u 0 211.5u 0 211.502u {vddl})
Vls1 ls1_s 0 PWL(0 0 80.5u 0 80.502u {vddl} 131.5u {vddl} 131.502u 0)
Vls2 ls2_s 0 PWL(0 0 140.5u 0 140.502u {vddl} 191.5u {vddl} 191.502u 0)
Vsd sd_s 0 PWL(0 {vddl} 64.5u {vddl} 64.502u 0 191.5u 0 191.502u {vddl})
Vdump dump_s 0 PWL(0 {vddl} 80.5u {vddl} 80.502u 0 131.5u 0 131.502u {vddl} 140.5u {vddl} 140.502u 0 191.5u 0 191.502u {vddl})
Rhs1 hs1_s hs1 1k
Rhs2 hs2_s hs2 1k
Rls1 ls1_s ls1 1k
Rls2 ls2_s ls2 1k
Rsd sd_s sd 1k
Rdump dump_s dump 1k

* stand-in current sink, on 0.5 us inside each bridge state
Isk_a sink_a 0 PWL(0 0 81u 0 81.002u 105u 131u 105u 131.002u 0 141u 0 141.002u 105u 191u 105u 191.002u 0)
Isk_b sink_b 0 PWL(0 0 81u 0 81.002u 105u 131u 105u 131.002u 0 141u 0 141.002u 105u 191u 105u 191.002u 0)

* copy a: 10 kOhm + 10 nF
Xa sink_a stim_a ret_a hs1 hs2 ls1 ls2 sd dump ibr_a vgh_a vdd_a vddl 0 switch_array
Rel_a stim_a dl_a 10k
Cdl_a dl_a ret_a 10n

* copy b: 1 kOhm + 10 nF
Xb sink_b stim_b ret_b hs1 hs2 ls1 ls2 sd dump ibr_b vgh_b vdd_b vddl 0 switch_array
Rel_b stim_b dl_b 1k
Cdl_b dl_b ret_b 10n

* copy c: IDLE, then HS2 and SD off at 62 us and ret lifted to VDD + 0.525 V
* by a source, so the current of that source is the off leakage
Vhs2_c hs2_c_s 0 PWL(0 {vddl} 62u {vddl} 62.002u 0)
Rhs2_c hs2_c_s hs2_c 1k
Xc sink_c stim_c ret_c vddl hs2_c 0 0 hs2_c vddl ibr_c vgh_c vdd_c vddl 0 switch_array
Vret_c ret_c 0 PWL(0 {vdd} 65u {vdd} 70u {vdd+0.525})

.control
set num_threads=1

* keep nothing from the first 60 us, while the rails settle
tran 10n 230u 60u 20n

* terminal pairs of the shifters' LV devices, the input inverter and the pull-downs
define pair(a, b) vecmax(abs(a - b))
define larger(a, b) (a + b + abs(a - b))/2
define lvset(g, gb, d1, d2) larger(larger(larger(pair(g, v(vddl)), pair(g, gb)), larger(pair(gb, v(vddl)), pair(g, d1))), larger(larger(pair(gb, d2), pair(g, 0)), larger(larger(pair(gb, 0), pair(d1, 0)), pair(d2, 0))))
let lv_vmax = 0
foreach copy xa xb
  let lv_vmax = larger(lv_vmax, lvset(v(hs1), v({$copy}.xsh1.inb), v({$copy}.xsh1.n1), v({$copy}.xsh1.n2)))
  let lv_vmax = larger(lv_vmax, lvset(v(hs2), v({$copy}.xsh2.inb), v({$copy}.xsh2.n1), v({$copy}.xsh2.n2)))
  let lv_vmax = larger(lv_vmax, lvset(v(sd), v({$copy}.xssd.inb), v({$copy}.xssd.n1), v({$copy}.xssd.n2)))
  let lv_vmax = larger(lv_vmax, lvset(v(ls1), v({$copy}.xsl1.inb), v({$copy}.xsl1.n1), v({$copy}.xsl1.n2)))
  let lv_vmax = larger(lv_vmax, lvset(v(ls2), v({$copy}.xsl2.inb), v({$copy}.xsl2.n1), v({$copy}.xsl2.n2)))
  let lv_vmax = larger(lv_vmax, lvset(v(dump), v({$copy}.xsdu.inb), v({$copy}.xsdu.n1), v({$copy}.xsdu.n2)))
end
let lv_vmax = larger(lv_vmax, lvset(v(vddl), v(xc.xsh1.inb), v(xc.xsh1.n1), v(xc.xsh1.n2)))
let lv_vmax = larger(lv_vmax, lvset(v(hs2_c), v(xc.xsh2.inb), v(xc.xsh2.n1), v(xc.xsh2.n2)))
let lv_vmax = larger(lv_vmax, lvset(v(hs2_c), v(xc.xssd.inb), v(xc.xssd.n1), v(xc.xssd.n2)))
let lv_vmax = larger(lv_vmax, lvset(0*v(vddl), v(xc.xsl1.inb), v(xc.xsl1.n1), v(xc.xsl1.n2)))
let lv_vmax = larger(lv_vmax, lvset(0*v(vddl), v(xc.xsl2.inb), v(xc.xsl2.n1), v(xc.xsl2.n2)))
let lv_vmax = larger(lv_vmax, lvset(v(vddl), v(xc.xsdu.inb), v(xc.xsdu.n1), v(xc.xsdu.n2)))
print lv_vmax

* lowest electrode voltage
let v_min = vecmin(stim_a)
foreach net ret_a stim_b ret_b
  let v_min = vecmin(v($net)) lt v_min ? vecmin(v($net)) : v_min
end
print v_min

* highest electrode voltage above VDD, at each load
meas tran stim_peak_a max v(stim_a) from=63u to=230u
meas tran ret_peak_a max v(ret_a) from=63u to=230u
meas tran stim_peak_b max v(stim_b) from=63u to=230u
meas tran ret_peak_b max v(ret_b) from=63u to=230u
let v_peak_10k = (stim_peak_a gt ret_peak_a ? stim_peak_a : ret_peak_a) - vdd_a[0]
let v_peak_1k = (stim_peak_b gt ret_peak_b ? stim_peak_b : ret_peak_b) - vdd_b[0]
print v_peak_10k v_peak_1k

* Charge the bridge leaves on the double layer from ARM to just before SD
* closes. The stand-in sink moves equal charge in both phases, so all of it
* is bridge injection.
let vc_a = v(ret_a) - v(dl_a)
let vc_b = v(ret_b) - v(dl_b)
foreach name vc_start_a vc_end_a vc_start_b vc_end_b
  let $name = 1
end
meas tran vc_start_a find vc_a at=64.4u
meas tran vc_end_a find vc_a at=191.4u
meas tran vc_start_b find vc_b at=64.4u
meas tran vc_end_b find vc_b at=191.4u
if vc_start_a lt 1 and vc_end_a lt 1 and vc_start_b lt 1 and vc_end_b lt 1
  let q_10k_pc = abs(vc_end_a - vc_start_a)*10e-9*1e12
  let q_1k_pc = abs(vc_end_b - vc_start_b)*10e-9*1e12
  print q_10k_pc q_1k_pc
end

* sink after the first 2 us of each phase, worse copy
foreach name sc_a sc_b sa_a sa_b
  let $name = -99
end
meas tran sc_a min v(sink_a) from=83u to=131u
meas tran sc_b min v(sink_b) from=83u to=131u
meas tran sa_a min v(sink_a) from=143u to=191u
meas tran sa_b min v(sink_b) from=143u to=191u
if sc_a gt -99 and sc_b gt -99 and sa_a gt -99 and sa_b gt -99
  let sink_min_cath = sc_a lt sc_b ? sc_a : sc_b
  let sink_min_anod = sa_a lt sa_b ? sa_a : sa_b
  print sink_min_cath sink_min_anod
end

* leakage into ret of copy c, averaged over its last 20 us
let ileak = 1
meas tran ileak avg i(vret_c) from=210u to=230u
if ileak lt 1
  let off_leak_na = -ileak*1e9
  print off_leak_na
end

* on-drive, smallest |V_GS| of an on high-side or short half from 0.5 us after its edge
let on_hs1 = (time ge 63e-6 and time le 64.5e-6) or (time ge 141e-6 and time le 211.5e-6) or time ge 212e-6
let on_hs2 = (time ge 63e-6 and time le 140.4e-6) or time ge 212e-6
let on_sd = (time ge 63e-6 and time le 64.5e-6) or time ge 192e-6
let hs_vsg_min = 9
foreach copy a b
  let vsg = vecmin(v(vdd_{$copy}) - v(x{$copy}.ga1) + 9*(1 - on_hs1))
  let hs_vsg_min = vsg lt hs_vsg_min ? vsg : hs_vsg_min
  let vsg = vecmin(v(x{$copy}.xhb.m1) - v(x{$copy}.gb1) + 9*(1 - on_hs1))
  let hs_vsg_min = vsg lt hs_vsg_min ? vsg : hs_vsg_min
  let vsg = vecmin(v(vdd_{$copy}) - v(x{$copy}.ga2) + 9*(1 - on_hs2))
  let hs_vsg_min = vsg lt hs_vsg_min ? vsg : hs_vsg_min
  let vsg = vecmin(v(x{$copy}.xhb.m2) - v(x{$copy}.gb2) + 9*(1 - on_hs2))
  let hs_vsg_min = vsg lt hs_vsg_min ? vsg : hs_vsg_min
  let vsg = vecmin(v(stim_{$copy}) - v(x{$copy}.s1) + 9*(1 - on_sd))
  let hs_vsg_min = vsg lt hs_vsg_min ? vsg : hs_vsg_min
  let vsg = vecmin(v(ret_{$copy}) - v(x{$copy}.s2) + 9*(1 - on_sd))
  let hs_vsg_min = vsg lt hs_vsg_min ? vsg : hs_vsg_min
end
print hs_vsg_min

* VDD current of copy a in IDLE, before and after the pulse
let idle_before = 1
let idle_after = 1
meas tran idle_before avg i(vdd_a) from=63u to=64.5u
meas tran idle_after avg i(vdd_a) from=225u to=230u
if idle_before lt 1 and idle_after lt 1
  let ivdd_idle_ua = (idle_before lt idle_after ? -idle_before : -idle_after)*1e6
  print ivdd_idle_ua
end
.endc
.end
