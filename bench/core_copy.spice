* Core copy error, M2 against M1

.include $ROOT/analog/iref_mirror.spice
.include $ROOT/analog/core.spice
.include $ROOT/analog/ndac_array.spice
.include $ROOT/analog/mdac_array.spice
.include $ROOT/analog/amp_av.spice
.include $ROOT/analog/amp_zm.spice
.include $ROOT/analog/out_guard.spice
.include $ROOT/analog/vf_reg.spice
.include $ROOT/analog/gate_rails.spice

.param mcode=7

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* reference, 1 uA drawn out of the pin
Iref iref 0 1u
Rref iref 0 10G

* static controls: trim 16, enable and phase on, m from mcode, n = 15
Vlow low 0 0
Rt0 t0 low 1k
Rt1 t1 low 1k
Rt2 t2 low 1k
Rt3 t3 low 1k
Rt4 t4 vddl 1k
Ren en vddl 1k
Rph phase vddl 1k
Vsel0 ms0 0 {vddl*(floor(mcode)-2*floor(mcode/2))}
Vsel1 ms1 0 {vddl*(floor(mcode/2)-2*floor(mcode/4))}
Vsel2 ms2 0 {vddl*(floor(mcode/4)-2*floor(mcode/8))}
Vcode code 0 {mcode}
Rn0 n0 vddl 1k
Rn1 n1 vddl 1k
Rn2 n2 vddl 1k
Rn3 n3 vddl 1k

* core with the blocks around it in the sink
Xiref iref t0 t1 t2 t3 t4 en it ib_av ib_zm ib_out ib_rail ib_reg vf ib_vq vdd vddl 0 iref_mirror
Xreg vf vf ib_vq ib_reg vdd 0 vf_reg
Xcore it n0 n1 n2 n3 ms0 ms1 ms2 g x d2 vg3 vg3 y vref ib_av vf vddl 0 vss_m1 vss_m2 core
Xzm y y vref g ib_zm en vf vddl 0 amp_zm
Xguard d2 sink phase ib_out vf vddl 0 out_guard

* the bridge's gate rails, which load ib_rail and give the regulator its vgh
Xrails vgh vgl vbd ib_rail vdd 0 gate_rails

* far side of the guard held at 1.5 V
Vsink sink 0 1.5

* starting guesses for the rails
.nodeset v(vgh)=2.7 v(vf)=2.7

* M1 and M2 return on their own nets, read by Vm1 and Vm2. The extraction holds no wire
* resistance, so every return wire is added here as make layout prints it from the drawing, with
* the kit's worst-case sheet resistance at every corner: Metal1 135 and Metal2 103 mOhm per square,
* 58.4 stacked with via1. The drain wires are left out, because d2 is one net with A_v's input. At
* m = 7 its trunk and track drop about 5.0 mV to the M2 drains against 0.8 mV on x to M1's, and
* that 4.2 mV moved the copy by -0.035 % in a schematic run at tt.
Vm1 vss_m1 m1r 0
* M1 half of row 0: stub 1.0 um x 5.3 um of Metal1 at 135 mOhm/sq
Rm1s0 m1r m1a 0.716
* line 2.0 um x 98.2 um at 58.4 mOhm/sq
Rm1l0 m1a m1b 2.869
* join 2.0 um x 23.6 um at 58.4 mOhm/sq
Rm1j0 m1b 0 0.691
* M1 half of row 1: stub 1.0 um x 5.3 um of Metal1 at 135 mOhm/sq
Rm1s1 m1r m1c 0.715
* line 2.0 um x 119.1 um at 58.4 mOhm/sq
Rm1l1 m1c m1d 3.478
* join 2.0 um x 23.6 um at 58.4 mOhm/sq
Rm1j1 m1d 0 0.691

Vm2 vss_m2 m2r 0
* straps 4.0 um x 215.9 um at 58.4 mOhm/sq with ties of 0.8 um and 2.0 um Metal2 at 103, as the
* mean over the halves that conduct at each code
Rm2s m2r m2j {mcode == 1 ? 0.771 : mcode == 2 ? 0.657 : mcode == 3 ? 0.670 : mcode == 4 ? 0.524
+ : mcode == 5 ? 0.540 : mcode == 6 ? 0.547 : 0.560}
* join, two halves of 4.0 um x 20.4 um at 58.4 mOhm/sq in parallel
Rm2j m2j 0 0.149

.control
set num_threads=1
* the gate rails take about 150 us to charge their reservoirs, so a transient operating point, if
* Newton fails, must run that long
optran 1 1 1 1u 400u 0
op
let i_m1 = i(vm1)
let i_m2 = i(vm2)
let i_sink = -i(vsink)
if i_m1 > 5e-6
  if i_m2 > 0.5 * v(code) * i_m1
    let copy_err_pct = (i_m2 / (v(code) * i_m1) - 1) * 100
    let i_m2_ua = i_m2 * 1e6
    let i_m1_ua = i_m1 * 1e6
    let i_sink_ua = i_sink * 1e6
    let dx_mv = (v(x) - v(d2)) * 1000
    print copy_err_pct
    print i_m2_ua
    print i_m1_ua
    print i_sink_ua
    print dx_mv
  end
end
.endc
.end
