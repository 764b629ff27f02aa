* HV stress through both polarities, the swap and a cut second phase

.include $ROOT/analog/isink.spice
.include $ROOT/analog/core.spice
.include $ROOT/analog/switch_array.spice
.include $ROOT/build/hv_save_stress.spice

* vectors the measurements use, beside every HV device net
.save v(vdd) v(stim) v(ret) v(dl) v(phase) i(vel)

.param rload=1000

* Clock period of the slowest legal clock, 0.98 MHz. The first pulse starts at ta, the second at
* tb.
.param tclk=1.0204u ta=70u tb={ta+30*tclk}

* supplies ramp up from zero over 2 us; the power-up ramp has its own bench
Vdd vdd 0 PWL(0 0 2u {vdd})
Vddl vddl 0 PWL(0 0 2u {vddl})

* reference, 1 uA drawn out of the pin
Iref iref 0 1u
Rref iref 0 10G

* Trim code 20, 4 % above nominal, so each 5-clock phase at 0.98 MHz carries 557 pC, the largest
* legal phase charge, on a 1 nF double layer: 0.557 V, as one full-scale phase of 5.25 nC at
* +4 % gain and 0.98 MHz leaves on 10 nF. The double layer is scaled down tenfold with the phase
* widths, so the bench reaches the largest legal excursion in a tenth of the time.
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 vddl 1k
Rt3 t3 0 1k
Rt4 t4 vddl 1k
Rn0 n0 vddl 1k
Rn1 n1 vddl 1k
Rn2 n2 vddl 1k
Rn3 n3 vddl 1k

* The sequencer's outputs for ARM (16 clocks), a 5-clock first phase and a 2-clock interphase,
* bridge edges half a clock from the phase edges, 2 ns edges through 1 kOhm. Each pulse is cut at
* the start of its second phase, as a fault or a reset at that instant cuts it: the bridge has
* swapped, so the electrode that the second phase would sink from sits a whole phase above VDD,
* and SD then closes on it. Pulse a is cathodic-first, pulse b anodic-first. The second phase
* with current lifts no pair higher (both polarities in the excursion bench).
Ven en_s 0 PWL(0 0 {ta} 0 {ta+2n} {vddl} {ta+23.5*tclk} {vddl} {ta+23.5*tclk+2n} 0
+ {tb} 0 {tb+2n} {vddl} {tb+23.5*tclk} {vddl} {tb+23.5*tclk+2n} 0)
Vph ph_s 0 PWL(0 0 {ta+16*tclk} 0 {ta+16*tclk+2n} {vddl} {ta+21*tclk} {vddl} {ta+21*tclk+2n} 0
+ {tb+16*tclk} 0 {tb+16*tclk+2n} {vddl} {tb+21*tclk} {vddl} {tb+21*tclk+2n} 0)
Vhs1 hs1_s 0 PWL(0 0 2u {vddl} {ta+0.5*tclk} {vddl} {ta+0.5*tclk+2n} 0
+ {ta+22.5*tclk} 0 {ta+22.5*tclk+2n} {vddl}
+ {tb+22.5*tclk} {vddl} {tb+22.5*tclk+2n} 0 {tb+27.5*tclk} 0 {tb+27.5*tclk+2n} {vddl})
Vhs2 hs2_s 0 PWL(0 0 2u {vddl} {ta+22.5*tclk} {vddl} {ta+22.5*tclk+2n} 0
+ {ta+27.5*tclk} 0 {ta+27.5*tclk+2n} {vddl}
+ {tb+0.5*tclk} {vddl} {tb+0.5*tclk+2n} 0 {tb+22.5*tclk} 0 {tb+22.5*tclk+2n} {vddl})
Vls1 ls1_s 0 PWL(0 0 {ta+15.5*tclk} 0 {ta+15.5*tclk+2n} {vddl} {ta+21.5*tclk} {vddl} {ta+21.5*tclk+2n} 0
+ {tb+22.5*tclk} 0 {tb+22.5*tclk+2n} {vddl} {tb+23.5*tclk} {vddl} {tb+23.5*tclk+2n} 0)
Vls2 ls2_s 0 PWL(0 0 {ta+22.5*tclk} 0 {ta+22.5*tclk+2n} {vddl} {ta+23.5*tclk} {vddl} {ta+23.5*tclk+2n} 0
+ {tb+15.5*tclk} 0 {tb+15.5*tclk+2n} {vddl} {tb+21.5*tclk} {vddl} {tb+21.5*tclk+2n} 0)
Vsd sd_s 0 PWL(0 0 2u {vddl} {ta+0.5*tclk} {vddl} {ta+0.5*tclk+2n} 0
+ {ta+23.5*tclk} 0 {ta+23.5*tclk+2n} {vddl}
+ {tb+0.5*tclk} {vddl} {tb+0.5*tclk+2n} 0 {tb+23.5*tclk} 0 {tb+23.5*tclk+2n} {vddl})
Vdu du_s 0 PWL(0 0 2u {vddl} {ta+15.5*tclk} {vddl} {ta+15.5*tclk+2n} 0 {ta+21.5*tclk} 0
+ {ta+21.5*tclk+2n} {vddl} {ta+22.5*tclk} {vddl} {ta+22.5*tclk+2n} 0 {ta+23.5*tclk} 0
+ {ta+23.5*tclk+2n} {vddl}
+ {tb+15.5*tclk} {vddl} {tb+15.5*tclk+2n} 0 {tb+21.5*tclk} 0 {tb+21.5*tclk+2n} {vddl}
+ {tb+22.5*tclk} {vddl} {tb+22.5*tclk+2n} 0 {tb+23.5*tclk} 0 {tb+23.5*tclk+2n} {vddl})
Ren en_s en 1k
Rph ph_s phase 1k
Rm0 ph_s ms0 1k
Rm1 ph_s ms1 1k
Rm2 ph_s ms2 1k
Rhs1 hs1_s hs1 1k
Rhs2 hs2_s hs2 1k
Rls1 ls1_s ls1 1k
Rls2 ls2_s ls2 1k
Rsd sd_s sd 1k
Rdu du_s dump 1k

Xsrc iref t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 sink ib_rail vgh vdd vddl 0 isink
Xsw sink stim ret hs1 hs2 ls1 ls2 sd dump ib_rail vgh vdd vddl 0 switch_array

* electrode, current measured in series
Vel ret rl 0
Rl rl dl {rload}
Cdl dl stim 1n
* faradaic leak of the electrode, which also gives stim a DC path
Rf dl stim 10G

* trtol 3 reads the same figures as 1 in 60 % of the time; the default of 7 stopped some mismatch
* samples with a time step too small in the second pulse (doc/failures.md, CI time)
.options trtol=3
.control
set num_threads=1
set filetype=binary
* end 30 clocks after the second pulse starts
let tend = 70u + 60*1.0204u
tran 50n $&tend 0 200n uic
write hv.raw

* electrode extremes from 60 us, once the rails have settled
let vc = v(dl) - v(stim)
let vhigh1 = v(stim) - v(vdd)
let vhigh2 = v(ret) - v(vdd)
meas tran peak1 max vhigh1 from=60u to=$&tend
meas tran peak2 max vhigh2 from=60u to=$&tend
meas tran low1 min v(stim) from=60u to=$&tend
meas tran low2 min v(ret) from=60u to=$&tend
meas tran vc_peak max vc from=60u to=$&tend
meas tran vc_low min vc from=60u to=$&tend
let v_peak = peak1
if peak2 > peak1
  let v_peak = peak2
end
let v_min = low1
if low2 < low1
  let v_min = low2
end
let vdl_max = vc_peak
if -vc_low > vc_peak
  let vdl_max = -vc_low
end
print v_peak v_min vdl_max
.endc
.end
