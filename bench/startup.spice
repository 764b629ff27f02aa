* Start-up of the double loop

.include $ROOT/analog/isink.spice
.include $ROOT/analog/core.spice
.include $ROOT/analog/switch_array.spice

* vectors the measurement uses
.save i(vamp)

.param mcode=7 ncode=15

* supplies ramp up from zero over 2 us; the gate rails and the regulator settle within about 60 us
Vdd vdd 0 PWL(0 0 2u {vdd})
Vddl vddl 0 PWL(0 0 2u {vddl})

* reference, 1 uA drawn out of the pin
Iref iref 0 1u
Rref iref 0 10G

* static controls through 1 kOhm: trim 16, codes from the parameters, sink held by DUMP
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 vddl 1k
Vn0 n0 0 PWL(0 0 2u {vddl*(floor(ncode)-2*floor(ncode/2))})
Vn1 n1 0 PWL(0 0 2u {vddl*(floor(ncode/2)-2*floor(ncode/4))})
Vn2 n2 0 PWL(0 0 2u {vddl*(floor(ncode/4)-2*floor(ncode/8))})
Vn3 n3 0 PWL(0 0 2u {vddl*(floor(ncode/8)-2*floor(ncode/16))})
Rhs1 hs1 vddl 1k
Rhs2 hs2 vddl 1k
Rls1 ls1 0 1k
Rls2 ls2 0 1k
Rsd sd vddl 1k
Rdump dump vddl 1k

* en, phase and the M2 switches rise together at 70 us, 2 ns edges through 1 kOhm
Ven en_s 0 PWL(0 0 70u 0 70.002u {vddl})
Ren en_s en 1k
Rph en_s phase 1k
Vm0 ms0_g 0 PWL(0 0 70u 0 70.002u {vddl*(floor(mcode)-2*floor(mcode/2))})
Rm0 ms0_g ms0 1k
Vm1 ms1_g 0 PWL(0 0 70u 0 70.002u {vddl*(floor(mcode/2)-2*floor(mcode/4))})
Rm1 ms1_g ms1 1k
Vm2 ms2_g 0 PWL(0 0 70u 0 70.002u {vddl*(floor(mcode/4)-2*floor(mcode/8))})
Rm2 ms2_g ms2 1k

Xsrc iref t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 sinks ib_rail vgh vdd vddl 0 isink
Vamp sinks sink 0
Xsw sink stim ret hs1 hs2 ls1 ls2 sd dump ib_rail vgh vdd vddl 0 switch_array

* electrodes idle in the load
Rl stim dl 10k
Cdl dl ret 10n
* faradaic leak of the electrode
Rf dl ret 10G

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 100u 0 50n uic
let isk = -i(vamp)
meas tran ifinal avg isk from=96u to=100u
if ifinal > 0.5e-6
  let hi = ifinal*1.01
  let lo = ifinal*0.99
  let t_lo = 0
  let t_hi = 0
  meas tran t_lo when isk=lo cross=last
  meas tran t_hi when isk=hi cross=last
  let t_settle_us = (t_lo - 70u)*1e6
  if t_hi > t_lo
    let t_settle_us = (t_hi - 70u)*1e6
  end
  print t_settle_us
end
.endc
.end
