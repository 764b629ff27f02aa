* Output resistance at full scale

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

Vsink sink 0 1.5

.options method=gear reltol=1e-4
* starting guesses for the rails, without which Newton can lose the regulator's operating point
.nodeset v(vgh)=2.7 v(xdut.vf)=2.7 v(vgl)={vdd-2.2}
.control
set num_threads=1
* the gate rails take about 150 us to charge their reservoirs, so a transient operating point, if
* Newton fails, must run that long
optran 1 1 1 1u 400u 0

* Sweep down and up from 1.5 V, where Newton finds the operating point. From 0.2 V it did not, and
* only the transient operating point got there.
dc vsink 1.5 0.2 -0.01
dc vsink 1.5 2.5 0.01

* local resistance in MOhm, worst point over each range of each sweep
foreach sweep dc1 dc2
  setplot $sweep
  let isink = -i(vsink)
  let vs = v(sink)
  let rloc = 1e-6/abs(deriv(isink))
  let n = length(vs)
  let k = 0
  let min3 = 1e9
  let min2 = 1e9
  while k < n
    if vs[k] > 0.2999
      if rloc[k] < min3
        let min3 = rloc[k]
      end
    end
    if rloc[k] < min2
      let min2 = rloc[k]
    end
    let k = k + 1
  end
end

let min_mohm = dc1.min3
if dc2.min3 < min_mohm
  let min_mohm = dc2.min3
end
let min_mohm_02 = dc1.min2
if dc2.min2 < min_mohm_02
  let min_mohm_02 = dc2.min2
end
if dc1.isink[0] > 1e-6 and dc2.isink[dc2.n-1] > 1e-6
  print min_mohm
  print min_mohm_02
end
.endc
.end
