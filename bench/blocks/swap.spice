* H-bridge swap between the phases, 1 kOhm + 10 nF charged to 0.5 V

.include $ROOT/analog/switch_array.spice

.save v(stim) v(ret) v(dl) v(sink) v(xb.ga1) v(xb.gb1) v(xb.ga2) v(xb.gb2) v(xb.xhb.gl2)
.save v(xb.xhb.m1) v(xb.xhb.m2) v(hs1) v(hs2) v(vdd) v(q) v(xb.s1) v(xb.s2) v(xb.xhb.gl1) v(xb.vgl) v(xb.vgh) v(xb.xhb.msd) i(vdd)

.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 itl1=1000
.nodeset v(xb.vgh)=2.6 v(xb.vgl)={vdd-2.2} v(stim)={vdd} v(ret)={vdd}

Vvddl vddl 0 {vddl}
Vdd vdd 0 {vdd}

* rail bias, 1 uA sunk as the bias block does
Ibr ibr 0 1u
Rbr ibr 0 100meg

* IDLE until 10 us, then the IP pattern (HS2 on) for 10 us, then at 20 us the ANOD pattern (HS1
* and LS2 on, HS2 off), 2 ns edges
Vhs1 hs1_s 0 PWL(0 {vddl} 10u {vddl} 10.002u 0 20u 0 20.002u {vddl})
Vhs2 hs2_s 0 PWL(0 {vddl} 20u {vddl} 20.002u 0)
Vls2 ls2_s 0 PWL(0 0 20u 0 20.002u {vddl})
Vsd sd_s 0 PWL(0 {vddl} 10u {vddl} 10.002u 0)
Vdump dump_s 0 PWL(0 {vddl} 20u {vddl} 20.002u 0)
Rhs1 hs1_s hs1 1k
Rhs2 hs2_s hs2 1k
Rls1 ls1 0 1k
Rls2 ls2_s ls2 1k
Rsd sd_s sd 1k
Rdump dump_s dump 1k

Xb sink stim ret hs1 hs2 ls1 ls2 sd dump ibr vgh vdd vddl 0 switch_array

* The double layer is an uncharged 10 nF in series with a source that steps to 0.5 V as IP begins,
* so from then on it is a 10 nF charged to 0.5 V with ret's side positive, as after a cathodic phase.
Rel ret dl 1k
Cdl dl q 10n
Vq q stim PWL(0 0 11u 0 11.002u 0.5)
Rf dl stim 10G

.control
set num_threads=1
tran 1n 21u 9u 2n
let vc = v(dl) - v(stim)
meas tran vc0 find vc at=19.9u
meas tran vc1 find vc at=20.99u
let q_swap_pc = (vc0 - vc1)*10e-9*1e12
meas tran ret_peak max v(ret) from=19.9u to=21u
let ret_over = ret_peak - v(vdd)[0]
let vth = v(vdd)[0] - 0.5
let t_off = -1
let t_on = -1
meas tran t_off when v(xb.ga2)=vth rise=1 td=19.9u
meas tran t_on when v(xb.ga1)=vth fall=1 td=19.9u
let gap_ns = (t_on - t_off)*1e9
let off_ns = (t_off - 20u)*1e9
let on_ns = (t_on - 20u)*1e9
print q_swap_pc ret_over gap_ns off_ns on_ns
.endc
.end
