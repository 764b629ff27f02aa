* Bridge gate rails and the current-path supply, channel idle

.include $ROOT/analog/iref_mirror.spice
.include $ROOT/analog/vf_reg.spice
.include $ROOT/analog/gate_rails.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* reference, 1 uA drawn out of the pin
Iref iref 0 1u
Rref iref 0 10G

* trim 16, en low
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 vddl 1k
Ren en 0 1k

Xiref iref t0 t1 t2 t3 t4 en it ib_av ib_zm ib_out ib_rail ib_reg vf ib_vq vdd vddl 0 iref_mirror
Xreg vf vf ib_vq ib_reg vdd 0 vf_reg
Xrails vgh vgl vbd ib_rail vdd 0 gate_rails

* bias copies idle into their ports' levels
Vav ib_av 0 {vdd}
Vzm ib_zm 0 {vdd}
Vout ib_out 0 {vdd}

.nodeset v(vgh)=2.7 v(vf)=2.7 v(vgl)=0.8

.control
set num_threads=1
optran 1 1 1 1u 400u 0
op
let vgh_v = v(vgh)
let vf_v = v(vf)
let vq_v = v(xreg.vq)
let stack_v = v(vdd) - v(vgl)
let vgl_v = v(vgl)
print vgh_v vf_v vq_v stack_v vgl_v
.endc
.end
