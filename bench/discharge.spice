* Passive discharge through SD

.include $ROOT/analog/junstim.spice
.include $ROOT/analog/isink.spice
.include $ROOT/analog/core.spice
.include $ROOT/analog/ctrl_buffers.spice
.include $ROOT/analog/switch_array.spice

* vectors the measurements use
.save v(stim) v(ret) v(dl)

* pol = 1: DIS after cathodic-first (stim held at VDD), pol = 0: after anodic-first (ret held)
.param pol=1

* supplies ramp up from zero over 2 us
Vdd vdd 0 PWL(0 0 2u {vdd})
Vddl vddl 0 PWL(0 0 2u {vddl})

* reference, 1 uA drawn out of the pin
Iref iref 0 1u
Rref iref 0 10G

* DIS pattern through 1 kOhm: current path off, one high side on. SD stays open until 70 us,
* when the gate rails have charged, so the discharge starts from a settled bridge.
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 vddl 1k
Ren en 0 1k
Rph phase 0 1k
Rm0 ms0 0 1k
Rm1 ms1 0 1k
Rm2 ms2 0 1k
Rn0 n0 vddl 1k
Rn1 n1 vddl 1k
Rn2 n2 vddl 1k
Rn3 n3 vddl 1k
Vhs1 hs1 0 PWL(0 0 2u {vddl*pol})
Vhs2 hs2 0 PWL(0 0 2u {vddl*(1-pol)})
Rls1 ls1 0 1k
Rls2 ls2 0 1k
Vsd sd_s 0 PWL(0 0 70u 0 70.002u {vddl})
Rsd sd_s sd 1k
Rdump dump vddl 1k

* watchdog idle, busy low
Rtick tick 0 1k
Rbusy busy 0 1k
Rrst rst_n vddl 1k

Xdut iref stim ret t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 hs1 hs2 ls1 ls2 sd dump
+ tick busy rst_n fault vdd vddl 0 junstim

* electrode, 0.56 V left on the double layer (one full-scale phase at +4 % gain and a 0.98 MHz
* clock), which lifts the free electrode above VDD
Rl stim dl 10k
Cdl dl ret 10n ic={0.56*(1-2*pol)}
* faradaic leak of the electrode
Rf dl ret 10G

* tighter charge and current tolerances, without which the run stops at slow (timestep too small)
.options abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
let tau_worst = 0
let failed = 0
foreach p 1 0
  alterparam pol=$p
  reset
  tran 100n 162u 0 500n uic
  * time constant from 80 us, once SD has closed, from the decay over the next 80 us: the
  * discharge through SD and the electrode's 10 kOhm is one exponential, so the ratio gives the
  * constant without waiting for it to run out
  let vc = abs(v(ret) - v(dl))
  meas tran vstart find vc at=80u
  meas tran vstop find vc at=160u
  if vstop > 0 and vstart > vstop
    let tau = 80u/ln(vstart/vstop)
    if tau > tau_worst
      let tau_worst = tau
    end
  else
    let failed = 1
  end
end
if failed < 1
  let tau_us = tau_worst*1e6
  print tau_us
end
.endc
.end
