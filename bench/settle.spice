* Current held through a 50 us phase

.include $ROOT/analog/isink.spice
.include $ROOT/analog/core.spice
.include $ROOT/analog/switch_array.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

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

* cathodic sequence: ARM at 1 us, ls1 at 16.5 us, phase from 17 us to 67 us, 2 ns edges through 1 kOhm
Ven en_s 0 PWL(0 0 1u 0 1.002u {vddl})
Ren en_s en 1k
Vph ph_s 0 PWL(0 0 17u 0 17.002u {vddl} 67u {vddl} 67.002u 0)
Rph ph_s phase 1k
Vhs1 hs1_s 0 PWL(0 {vddl} 1.5u {vddl} 1.502u 0)
Rhs1 hs1_s hs1 1k
Rhs2 hs2 vddl 1k
Vls1 ls1_s 0 PWL(0 0 16.5u 0 16.502u {vddl} 67.5u {vddl} 67.502u 0)
Rls1 ls1_s ls1 1k
Rls2 ls2 0 1k
Vsd sd_s 0 PWL(0 {vddl} 1.5u {vddl} 1.502u 0)
Rsd sd_s sd 1k
Vdump dump_s 0 PWL(0 {vddl} 16.5u {vddl} 16.502u 0 67.5u 0 67.502u {vddl})
Rdump dump_s dump 1k

Xsrc iref t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 sink ib_rail vdd vddl 0 isink
Xsw sink stim ret hs1 hs2 ls1 ls2 sd dump ib_rail vdd vddl 0 switch_array

* electrode, current measured in series
Vel ret rl 0
Rl rl dl 10k
Cdl dl stim 10n

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vel) v(sink)
tran 20n 67u 0 50n
let iel = i(vel)
meas tran imean avg iel from=62u to=67u
meas tran imax max iel from=19u to=67u
meas tran imin min iel from=19u to=67u
if imean > 1e-6
  let dev_hi = imax - imean
  let dev_lo = imean - imin
  let dev_pct = 100*dev_hi/imean
  if dev_lo > dev_hi
    let dev_pct = 100*dev_lo/imean
  end
  let i_ua = imean*1e6
  print dev_pct
  print i_ua
end
.endc
.end
