* Core copy error, M2 against M1 at full scale

.include $ROOT/analog/iref_mirror.spice
.include $ROOT/analog/core.spice
.include $ROOT/analog/ndac_array.spice
.include $ROOT/analog/mdac_array.spice
.include $ROOT/analog/amp_av.spice
.include $ROOT/analog/amp_zm.spice
.include $ROOT/analog/out_guard.spice
.include $ROOT/analog/vf_reg.spice
.include $ROOT/analog/gate_rails.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* reference, 1 uA drawn out of the pin
Iref iref 0 1u
Rref iref 0 10G

* static controls: trim 16, enable and phase on, m = 7, n = 15
Vlow low 0 0
Rt0 t0 low 1k
Rt1 t1 low 1k
Rt2 t2 low 1k
Rt3 t3 low 1k
Rt4 t4 vddl 1k
Ren en vddl 1k
Rph phase vddl 1k
Rm0 ms0 vddl 1k
Rm1 ms1 vddl 1k
Rm2 ms2 vddl 1k
Rn0 n0 vddl 1k
Rn1 n1 vddl 1k
Rn2 n2 vddl 1k
Rn3 n3 vddl 1k

* core with the blocks around it in the sink
Xiref iref t0 t1 t2 t3 t4 en it ib_av ib_zm ib_out ib_rail ib_reg vf ib_vq vdd vddl 0 iref_mirror
Xreg vf vf ib_vq ib_reg vdd 0 vf_reg
Xcore it n0 n1 n2 n3 ms0 ms1 ms2 g x d2 vg3 vg3 y vref ib_av vf vddl 0 core
Xzm y y vref g ib_zm en vf vddl 0 amp_zm
Xguard d2 sink phase ib_out vf vddl 0 out_guard

* the bridge's gate rails, which load ib_rail and give the regulator its vgh
Xrails vgh vgl vbd ib_rail vdd 0 gate_rails

* far side of the guard held at 1.5 V
Vsink sink 0 1.5

* starting guesses for the rails
.nodeset v(vgh)=2.7 v(vf)=2.7

* The core's ports do not carry M1's current alone, since x also feeds M3 and A_v inside the core.
* A replica of M1 and its source switch, held at M1's gate and drain voltages, reads it instead.
* It is exact only without mismatch, so the row runs at the corners and takes no samples.
Eg rg 0 g 0 1
Ex rx 0 x 0 1
Vm1 rx rd 0
XRM rd rg rs 0 sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XRS rs vddl 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

.control
set num_threads=1
* the gate rails take about 150 us to charge their reservoirs, so a transient operating point, if
* Newton fails, must run that long
optran 1 1 1 1u 400u 0
op
let i_m2 = -i(vsink)
let i_m1 = i(vm1)
if i_m2 > 50e-6
  if i_m1 > 5e-6
    let copy_err_pct = (i_m2 / (7 * i_m1) - 1) * 100
    let i_m2_ua = i_m2 * 1e6
    let i_m1_ua = i_m1 * 1e6
    let dx_mv = (v(x) - v(d2)) * 1000
    print copy_err_pct
    print i_m2_ua
    print i_m1_ua
    print dx_mv
  end
end
.endc
.end
