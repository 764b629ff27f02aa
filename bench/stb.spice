* Loop stability of A_v and Z_m

.include $ROOT/analog/core.spice

.param mcode=7 ncode=15 rload=10000 dlpath=1
* double-layer voltage at the end of a 50 us phase on 10 nF
.param vdl={mcode*ncode*5m}

Vdd vdd 0 {vdd}
* the target current as a voltage, for the operating-point check
Vcode code 0 {mcode*ncode}
Vddl vddl 0 {vddl}

* reference, 1 uA drawn out of the pin
Iref iref 0 1u
Rref iref 0 10G

* static controls through 1 kOhm: trim 16, codes from the parameters, cathodic phase
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 vddl 1k
Ren en vddl 1k
Rph phase vddl 1k
Vm0 ms0 0 {vddl*(floor(mcode)-2*floor(mcode/2))}
Vm1 ms1 0 {vddl*(floor(mcode/2)-2*floor(mcode/4))}
Vm2 ms2 0 {vddl*(floor(mcode/4)-2*floor(mcode/8))}
Vn0 n0 0 {vddl*(floor(ncode)-2*floor(ncode/2))}
Vn1 n1 0 {vddl*(floor(ncode/2)-2*floor(ncode/4))}
Vn2 n2 0 {vddl*(floor(ncode/4)-2*floor(ncode/8))}
Vn3 n3 0 {vddl*(floor(ncode/8)-2*floor(ncode/16))}
* the channel, wired as in isink, with Tian probes on vg3, on the y feedback wire and on the
* regulator's sense wire
Xiref iref t0 t1 t2 t3 t4 en it ib_av ib_zm ib_out ib_rail ib_reg vf ib_vq vdd vddl 0 iref_mirror
Xreg vf vfs ib_vq ib_reg vdd 0 vf_reg
Xcore it n0 n1 n2 n3 ms0 ms1 ms2 g x d2 vg3 vg3m y vref ib_av vf vddl 0 0 0 core
Xzm yz y vref g ib_zm en vf vddl 0 amp_zm
Xguard d2 sinkg phase ib_out vf vddl 0 out_guard
Vamp sinkg sink 0
* the bridge in its CATH state: switch gates held at the levels its drivers give, so the operating
* point has no latch to resolve; HS2 and LS1 on, HS1, LS2, SD and DUMP off
Xrails vgh vgl vbd ib_rail vdd 0 gate_rails
Xhb sink stim ret vdd stim vgl vgl stim ret vgh 0 0 vgh vgl vdd 0 hbridge

Vpa vg3m pa dc 0 ac 0
Ipa 0 pa dc 0 ac 0
Rpa pa vg3 1m
Vpz yz pz dc 0 ac 0
Ipz 0 pz dc 0 ac 0
Rpz pz y 1m
Vpv vfs pv dc 0 ac 0
Ipv 0 pv dc 0 ac 0
Rpv pv vf 1m

* electrode; 1 H and a source give the double layer its voltage at DC only
Vel stim stimr 0
Rl stimr dl {rload}
Cdl dl ret 10n
Ldl dl dlx 1
Vdl dlx dly {vdl}
Rdl dly ret {1m + (1-dlpath)*1e12}

.options method=gear reltol=1e-4
* starting guesses for the rails, without which Newton can lose the regulator's operating point
.nodeset v(vgh)=2.7 v(vf)=2.7 v(vgl)={vdd-2.2}
.control
set num_threads=1
* the gate rails take about 150 us to charge their reservoirs, so a transient operating point, if
* Newton fails, must run that long
optran 1 1 1 1u 400u 0
op
let isink = -i(vamp)
let itarget = 1e-6*v(code)
let iel = -i(vel)
print isink iel v(sink) v(d2) v(x) v(y) v(vref) v(vg3) v(g)

* Operating point: the sink current flows in the electrode and is the code's current within the
* untrimmed spread (12 %), M1 and M2 are above V_dsat, P_o and M3 are saturated, Mc conducts.
let op_ok = 0
if abs(isink/itarget - 1) < 0.12 and abs(iel/isink - 1) < 0.01
  if v(d2) > 0.2
    if v(vf) - v(y) > 0.2
      if v(y) > v(vg3) - 0.4
        if v(sink) >= v(d2)
          let op_ok = 1
        end
      end
    end
  end
end
print op_ok

if op_ok > 0
  * Drive each probe in turn by its AC magnitudes alone. Each ac analysis solves its operating
  * point again, by gmin stepping here, which takes longer than its sweep (doc/failures.md, CI
  * time). Every loop has over 40 dB of gain at 1 kHz, so the sweeps start there.
  foreach loop pa pz pv
    alter v$loop acmag=1
    ac dec 20 1k 1g
    alter v$loop acmag=0
    alter i$loop acmag=1
    ac dec 20 1k 1g
    alter i$loop acmag=0
  end

  * Tian's double injection: voltage run then current run for each probe
  let ta = -1/(1-1/(2*(ac1.i(vpa)*ac2.v(pa)-ac1.v(pa)*ac2.i(vpa))-ac1.v(pa)-ac2.i(vpa)))
  let tadb = vdb(ta)
  let taph = 180/pi*cph(ta)
  let tz = -1/(1-1/(2*(ac3.i(vpz)*ac4.v(pz)-ac3.v(pz)*ac4.i(vpz))-ac3.v(pz)-ac4.i(vpz)))
  let tzdb = vdb(tz)
  let tzph = 180/pi*cph(tz)
  let tv = -1/(1-1/(2*(ac5.i(vpv)*ac6.v(pv)-ac5.v(pv)*ac6.i(vpv))-ac5.v(pv)-ac6.i(vpv)))
  let tvdb = vdb(tv)
  let tvph = 180/pi*cph(tv)
  * margin at the first and the last 0 dB crossing, the worse of the two
  if tadb[0] > 0
    meas ac fa1 when tadb=0 cross=1
    meas ac fa2 when tadb=0 cross=last
    meas ac pa1 find taph at=fa1
    meas ac pa2 find taph at=fa2
    let pm_av_deg = 180 + pa1
    if pa2 < pa1
      let pm_av_deg = 180 + pa2
    end
    print pm_av_deg
  end
  if tzdb[0] > 0
    meas ac fz1 when tzdb=0 cross=1
    meas ac fz2 when tzdb=0 cross=last
    meas ac pz1 find tzph at=fz1
    meas ac pz2 find tzph at=fz2
    let pm_zm_deg = 180 + pz1
    if pz2 < pz1
      let pm_zm_deg = 180 + pz2
    end
    print pm_zm_deg
  end
  if tvdb[0] > 0
    meas ac fv1 when tvdb=0 cross=1
    meas ac fv2 when tvdb=0 cross=last
    meas ac pv1 find tvph at=fv1
    meas ac pv2 find tvph at=fv2
    let pm_vf_deg = 180 + pv1
    if pv2 < pv1
      let pm_vf_deg = 180 + pv2
    end
    print pm_vf_deg
  end
end
.endc
.end
