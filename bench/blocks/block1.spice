Block 1 testbench: I_ref mirror, trim, bias copies, n-DAC and fold mirror

* supplies, with the receivers' diodes on their own VDD source so that Vdd measures the block alone
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vdd_load vdd_load 0 {vdd}

* reference current drawn out of the pin
Iref iref 0 1u
Rref iref 0 1G

* Enable and trim codes with 2 ns edges behind 1 kOhm. Timeline (us): k = 16 until 10, k = 0 until
* 15, k = 31 until 20, then k = 16 again with en low until 30, en high from 30 to 50.
Ven en_src 0 PWL(0 {vddl} 20u {vddl} 20.002u 0 30u 0 30.002u {vddl})
Ren en_src en 1k
Vt0 t0_src 0 PWL(0 0 15u 0 15.002u {vddl} 20u {vddl} 20.002u 0)
Vt1 t1_src 0 PWL(0 0 15u 0 15.002u {vddl} 20u {vddl} 20.002u 0)
Vt2 t2_src 0 PWL(0 0 15u 0 15.002u {vddl} 20u {vddl} 20.002u 0)
Vt3 t3_src 0 PWL(0 0 15u 0 15.002u {vddl} 20u {vddl} 20.002u 0)
Vt4 t4_src 0 PWL(0 {vddl} 10u {vddl} 10.002u 0 15u 0 15.002u {vddl})
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k

* n = 15
Vn n_src 0 {vddl}
Rn0 n_src n0 1k
Rn1 n_src n1 1k
Rn2 n_src n2 1k
Rn3 n_src n3 1k

* device under test, with Vit measuring I_t between the two cells
Xim iref t0 t1 t2 t3 t4 en it_out av zm out rail reg bleed vq vdd vddl 0 iref_mirror
* regulator tail and bleed, held where the regulator holds them
Vreg reg 0 2.0
Vbleed bleed 0 2.7
Vvq vq 0 2.0
Vit it_out it_in 0
Xnd it_in n0 n1 n2 n3 y vref vdd vddl 0 ndac_array

* stand-in for the double loop: y held at the simulated vref through 1 kOhm
Vfy y y_m 0
Ry y_m y_src 1k
Ey y_src 0 vref 0 1

* receivers: an HV PMOS diode at VDD on each bias port, with a gate-load estimate
Vma la av 0
XLA la la vdd_load vdd_load sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cla la 0 200f
Vmz lz zm 0
XLZ lz lz vdd_load vdd_load sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Clz lz 0 200f
Vmo lo out 0
XLO lo lo vdd_load vdd_load sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Clo lo 0 200f
Vmr lr rail 0
XLR lr lr vdd_load vdd_load sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Clr lr 0 200f

.options method=gear reltol=1e-4
.save i(Vit) i(Vfy) i(Vma) i(Vmz) i(Vmo) i(Vmr) i(Vdd) i(Vddl) v(y) v(vref) v(iref) v(it_in)
+ v(vdd) v(xnd.c0) v(xnd.c3) v(xnd.vcg) v(xnd.pk) v(xnd.nk) v(xim.da) v(xim.dz) v(xim.do) v(xim.dg) v(av) v(zm) v(out) v(rail)

.control
set num_threads=1
tran 10n 50u

* check that the run reached its end
let tend = time[length(time) - 1]
if tend < 49.9e-6
  echo "run stopped early at $&tend s"
  quit
end

* resample on a 10 ns grid, so that sample n sits at n x 10 ns
linearize i(Vit) i(Vfy) i(Vma) i(Vmz) i(Vmo) i(Vmr) i(Vdd) i(Vddl) v(y) v(vref) v(iref) v(it_in) v(vdd) v(xnd.c0) v(xnd.c3) v(xnd.vcg) v(xnd.pk) v(xnd.nk) v(xim.da) v(xim.dz) v(xim.do) v(xim.dg) v(av) v(zm) v(out) v(rail)

* currents in uA
let it = i(Vit) * 1e6
let fold = i(Vfy) * 1e6
let iav = i(Vma) * 1e6
let izm = i(Vmz) * 1e6
let iout = i(Vmo) * 1e6
let irail = i(Vmr) * 1e6
let ivdd = -i(Vdd) * 1e6
let ivddl = -i(Vddl) * 1e6

* k = 16, en high, n = 15, from 9 to 10 us
let it_ua = mean(it[900,1000])
let fold_ua = mean(fold[900,1000])
let y_v = mean(v(y)[900,1000])
let vref_v = mean(v(vref)[900,1000])
let iref_v = mean(v(iref)[900,1000])
let it_v = mean(v(it_in)[900,1000])
let c3_v = mean(v(xnd.c3)[900,1000])
let vcg_v = mean(v(xnd.vcg)[900,1000])
let ib_av_ua = mean(iav[900,1000])
let ib_zm_ua = mean(izm[900,1000])
let ib_out_ua = mean(iout[900,1000])
let ib_rail_ua = mean(irail[900,1000])
let ivdd_ua = mean(ivdd[900,1000])
let ivddl_ua = mean(ivddl[900,1000])

* k = 0 from 14 to 15 us, k = 31 from 19 to 20 us
let it_k0_ua = mean(it[1400,1500])
let it_k31_ua = mean(it[1900,2000])

* en low, from 29 to 30 us
let it_off_ua = mean(it[2900,3000])
let fold_off_ua = mean(fold[2900,3000])
let ib_av_off_ua = mean(iav[2900,3000])
let ib_zm_off_ua = mean(izm[2900,3000])
let ib_out_off_ua = mean(iout[2900,3000])
let ib_rail_off_ua = mean(irail[2900,3000])
let ivdd_off_ua = mean(ivdd[2900,3000])
let ivddl_off_ua = mean(ivddl[2900,3000])

* settling after en rises at 30 us: last time outside 1 % of the final value (49 to 50 us)
let it_end = mean(it[4900,5000])
let fold_end = mean(fold[4900,5000])
let av_end = mean(iav[4900,5000])
let after = time gt 30.002e-6
let t_on_it_us = 1e6 * vecmax(after * (time - 30.002e-6) * (abs(it - it_end) gt 0.01 * it_end))
let t_on_fold_us = 1e6 * vecmax(after * (time - 30.002e-6) * (abs(fold - fold_end) gt 0.01 * fold_end))
let t_on_ib_us = 1e6 * vecmax(after * (time - 30.002e-6) * (abs(iav - av_end) gt 0.01 * av_end))

* ib_rail across both en edges, leaving out 50 ns of capacitive current after each edge
let rail_low = vecmax(abs(irail[2005,3000] - ib_rail_ua))
let rail_high = vecmax(abs(irail[3005,5000] - ib_rail_ua))
let rail_dev_pct = 100 * max(rail_low, rail_high) / ib_rail_ua

* largest HV terminal-pair voltage of the cascodes and the fold mirror, and largest LV drain
let hv = max(abs(v(vref) - v(xnd.c3)), abs(v(vref) - v(xnd.vcg)))
let hv = max(hv, abs(v(vref) - v(xnd.c0)))
let hv = max(hv, abs(v(xnd.pk) - v(xnd.nk)))
let hv = max(hv, abs(v(vdd) - v(vref)))
let hv = max(hv, abs(v(vdd) - v(y)))
let hv = max(hv, abs(v(vdd) - v(xnd.vcg)))
let hv = max(hv, abs(v(av) - v(xim.da)))
let hv = max(hv, abs(v(zm) - v(xim.dz)))
let hv = max(hv, abs(v(out) - v(xim.do)))
let hv = max(hv, abs(v(rail) - v(xim.dg)))
let hv_vmax = vecmax(hv)
let lv = max(v(xnd.c3), v(it_in))
let lv = max(lv, max(v(xnd.c0), v(xnd.nk)))
let lv = max(lv, max(v(xim.da), v(xim.dz)))
let lv = max(lv, max(v(xim.do), v(xim.dg)))
let lv_vmax = vecmax(lv)

echo "it_ua = $&it_ua"
echo "it_k0_ua = $&it_k0_ua"
echo "it_k31_ua = $&it_k31_ua"
echo "fold_ua = $&fold_ua"
echo "y_v = $&y_v"
echo "vref_v = $&vref_v"
echo "iref_v = $&iref_v"
echo "it_v = $&it_v"
echo "c3_v = $&c3_v"
echo "vcg_v = $&vcg_v"
echo "ib_av_ua = $&ib_av_ua"
echo "ib_zm_ua = $&ib_zm_ua"
echo "ib_out_ua = $&ib_out_ua"
echo "ib_rail_ua = $&ib_rail_ua"
echo "ib_av_off_ua = $&ib_av_off_ua"
echo "ib_zm_off_ua = $&ib_zm_off_ua"
echo "ib_out_off_ua = $&ib_out_off_ua"
echo "ib_rail_off_ua = $&ib_rail_off_ua"
echo "it_off_ua = $&it_off_ua"
echo "fold_off_ua = $&fold_off_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "ivddl_ua = $&ivddl_ua"
echo "ivdd_off_ua = $&ivdd_off_ua"
echo "ivddl_off_ua = $&ivddl_off_ua"
echo "t_on_it_us = $&t_on_it_us"
echo "t_on_fold_us = $&t_on_fold_us"
echo "t_on_ib_us = $&t_on_ib_us"
echo "rail_dev_pct = $&rail_dev_pct"
echo "hv_vmax = $&hv_vmax"
echo "lv_vmax = $&lv_vmax"
.endc

.end
