* Current held through a 50 us phase

.include $ROOT/analog/isink.spice
.include $ROOT/analog/core.spice
.include $ROOT/analog/switch_array.spice

* supplies ramp up from zero over 2 us
Vdd vdd 0 PWL(0 0 2u {vdd})
Vddl vddl 0 PWL(0 0 2u {vddl})

* reference, 1 uA drawn out of the pin
Iref iref 0 1u
Rref iref 0 10G

* static controls through 1 kOhm: trim 16, full scale
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 vddl 1k
Rm0 ms0 phase 1k
Rm1 ms1 phase 1k
Rm2 ms2 phase 1k
Rn0 n0 vddl 1k
Rn1 n1 vddl 1k
Rn2 n2 vddl 1k
Rn3 n3 vddl 1k

* IDLE until 70 us, while the gate rails and the supply regulator settle, then the cathodic
* sequence: ARM at 70 us, ls1 at 85.5 us, phase from 86 us to 136 us, 2 ns edges through 1 kOhm;
* the IDLE levels follow VDDL up
Ven en_s 0 PWL(0 0 70u 0 70.002u {vddl})
Ren en_s en 1k
Vph ph_s 0 PWL(0 0 86u 0 86.002u {vddl} 136u {vddl} 136.002u 0)
Rph ph_s phase 1k
Vhs1 hs1_s 0 PWL(0 0 2u {vddl} 70.5u {vddl} 70.502u 0)
Rhs1 hs1_s hs1 1k
Rhs2 hs2 vddl 1k
Vls1 ls1_s 0 PWL(0 0 85.5u 0 85.502u {vddl} 136.5u {vddl} 136.502u 0)
Rls1 ls1_s ls1 1k
Rls2 ls2 0 1k
Vsd sd_s 0 PWL(0 0 2u {vddl} 70.5u {vddl} 70.502u 0)
Rsd sd_s sd 1k
Vdump dump_s 0 PWL(0 0 2u {vddl} 85.5u {vddl} 85.502u 0 136.5u 0 136.502u {vddl})
Rdump dump_s dump 1k

Xsrc iref t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 sink ib_rail vgh vdd vddl 0 isink
Xsw sink stim ret hs1 hs2 ls1 ls2 sd dump ib_rail vgh vdd vddl 0 switch_array

* electrode, current measured in series
Vel ret rl 0
Rl rl dl 10k
Cdl dl stim 10n
* faradaic leak of the electrode, which also gives stim a DC path
Rf dl stim 10G

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vel) v(sink)
tran 20n 136u 0 50n uic
let iel = i(vel)
meas tran imean avg iel from=131u to=136u
meas tran imax max iel from=88u to=136u
meas tran imin min iel from=88u to=136u
if imean > 1e-6
  let dev_hi = imax - imean
  let dev_lo = imean - imin
  let dev_pct = 100*dev_hi/imean
  if dev_lo > dev_hi
    let dev_pct = 100*dev_lo/imean
  end
  let i_ua = imean*1e6

  * Time from the phase edge until the current stays within 1 % of its settled value, which
  * must come before the 2 us at which the hold window starts
  let band_hi = imean*1.01
  let band_lo = imean*0.99
  let t_out_hi = 86u
  let t_out_lo = 86u
  meas tran t_out_hi when iel=band_hi cross=last from=86u to=136u
  meas tran t_out_lo when iel=band_lo cross=last from=86u to=136u
  let t_band_us = (t_out_lo - 86u)*1e6
  if t_out_hi > t_out_lo
    let t_band_us = (t_out_hi - 86u)*1e6
  end
  print dev_pct
  print i_ua
  print t_band_us
end
.endc
.end
