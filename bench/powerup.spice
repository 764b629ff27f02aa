* Power-up of the supplies with the channel idle

.include $ROOT/analog/isink.spice
.include $ROOT/analog/core.spice
.include $ROOT/analog/switch_array.spice
.include $ROOT/build/hv_save_powerup.spice

.param ramp=100u

* VDDL and the reference first, then VDD from zero over the ramp time
Vdd vdd 0 PWL(0 0 10u 0 {10u+ramp} {vdd})
Vddl vddl 0 PWL(0 0 2u {vddl})

* reference, 1 uA drawn out of the pin
Iref iref 0 1u
Rref iref 0 10G

* static controls through 1 kOhm as in reset: trim 16, IDLE on the bridge, sink held by DUMP
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 vddl 1k
Rn0 n0 0 1k
Rn1 n1 0 1k
Rn2 n2 0 1k
Rn3 n3 0 1k
Rhs1 hs1 vddl 1k
Rhs2 hs2 vddl 1k
Rls1 ls1 0 1k
Rls2 ls2 0 1k
Rsd sd vddl 1k
Rdump dump vddl 1k
Ren en 0 1k
Rph phase 0 1k
Rm0 ms0 0 1k
Rm1 ms1 0 1k
Rm2 ms2 0 1k

Xsrc iref t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 sink ib_rail vgh vdd vddl 0 isink
Xsw sink stim ret hs1 hs2 ls1 ls2 sd dump ib_rail vgh vdd vddl 0 switch_array

* electrodes idle in the load
Rl stim dl 10k
Cdl dl ret 10n
* faradaic leak of the electrode
Rf dl ret 10G

.options method=gear reltol=1e-4
.control
set num_threads=1
set filetype=binary
* A maximum step of 100 ns keeps the run on its branch through the shifters' latching near
* VDD = 1.3 V, where 200 ns steps stalled with fast devices at 0 C.
tran 10n 180u 0 100n uic
write hv.raw
.endc
.end
