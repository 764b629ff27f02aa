* Full-scale current, trim code 16

.include $ROOT/analog/isink.spice
.include $ROOT/analog/core.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* reference, 1 uA drawn out of the pin
Iref iref 0 1u
Rref iref 0 10G

* static controls through 1 kOhm: trim 16, full scale, phase on
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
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

Xdut iref t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 sink ib_rail vgh vdd vddl 0 isink

* the bridge's gate rails, which load ib_rail and give the regulator its vgh
Xrails vgh vgl vbd ib_rail vdd 0 gate_rails

* sink held at 1.5 V
Vsink sink 0 1.5

.options method=gear reltol=1e-4
* starting guesses for the rails, without which Newton can lose the regulator's operating point
.nodeset v(vgh)=2.7 v(xdut.vf)=2.7 v(vgl)={vdd-2.2}
.control
set num_threads=1
* the gate rails take about 150 us to charge their reservoirs, so a transient operating point, if
* Newton fails, must run that long
optran 1 1 1 1u 400u 0
op
let isink = -i(vsink)
if isink > 1e-6
  let err_pct = (isink/105e-6 - 1)*100
  print err_pct
  print isink
end
.endc
.end
