* Full-scale biphasic pulse, whole channel with its sequencer

.include $ROOT/analog/junstim.spice
.include $ROOT/analog/isink.spice
.include $ROOT/analog/core.spice
.include $ROOT/analog/ctrl_buffers.spice
.include $ROOT/analog/switch_array.spice
.include $ROOT/bench/sequencer_cosim.spice

* vectors the measurements use
.save v(qnom) v(busy) v(phase) v(sd) v(mid) v(vdd) v(stim) v(ret) v(dl) i(vel) i(vdd) i(vddl)
.save v(fault)

.param rload=10000 anodic=0 mcode=7 ncode=15 wd=0

* supplies ramp up from zero over 2 us
Vdd vdd 0 PWL(0 0 2u {vdd})
Vddl vddl 0 PWL(0 0 2u {vddl})
Vmid mid 0 {vddl/2}

* reference, 1 uA drawn out of the pin
Iref iref 0 1u
Rref iref 0 10G

* trim 16 through 1 kOhm
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 vddl 1k

* The sequencer's 1024-clock hold-off after reset passes on a digital 20 MHz clock from 5 us to
* 60.1 us, because every corner of an analog clock costs about ten time steps of the whole
* channel. From 60.25 us the clock is 1 MHz with 20 ns edges through 1 kOhm, rising 0.25 us past
* each microsecond. Reset is released at 3 us and start comes at 70 us, when the current path has
* long settled and vgh is within 20 mV of its final level.
Vfast fast_s 0 PWL(0 0 5u 0 5.002u {vddl} 60.1u {vddl} 60.102u 0)
Afast [fast_s] [d_fast_on] fast_level
Voscrate oscrate 0 1
Aosc oscrate d_osc clock20
Agate [d_osc d_fast_on] d_fast gate
.model fast_level adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl})
.model clock20 d_osc(cntl_array=[0 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)
.model gate d_and
Vclk clk_s 0 PWL(0 0 0.25u 0 0.27u {vddl} 0.75u {vddl} 0.77u 0 1u 0) td=60u r=0u
Rclk clk_s clk 1k
Vrst rst_s 0 PWL(0 0 3u 0 3.002u {vddl})
Rrst rst_s rst_n 1k
Vstart start_s 0 PWL(0 0 70u 0 70.002u {vddl} 71u {vddl} 71.002u 0)
Rstart start_s start 1k

Xseq clk d_fast rst_n start fault busy refused en phase ms2 ms1 ms0 n3 n2 n1 n0 hs1 hs2 ls1 ls2
+ sd dump tick vddl 0 sequencer_cosim
+ anodic_first={anodic} mcode={mcode} ncode={ncode} t_cath=50 t_ip=10 t_anod=50 t_dis=20

* The clock watchdog sees tick and busy only with wd = 1, the row that no legal pulse trips it.
* With wd = 0 both stay low, which holds its capacitors empty: it draws its bias as always and
* cannot trip. Each tick edge costs the channel about 50 time steps, which nearly tripled this
* bench's time, and the watchdog takes no current from the current path.
Btick tick_w 0 V = {wd}*v(tick)
Bbusy busy_w 0 V = {wd}*v(busy)
Xdut iref stim ret t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 hs1 hs2 ls1 ls2 sd dump
+ tick_w busy_w rst_n fault vdd vddl 0 junstim

* nominal phase charge in nC, read by the measurements
Vqnom qnom 0 {mcode*ncode*0.05}

* electrode, current measured in series
Vel ret rl 0
Rl rl dl {rload}
Cdl dl stim 10n
* faradaic leak of the electrode, which also gives stim a DC path
Rf dl stim 10G

.control
set num_threads=1
set filetype=binary
* XSPICE sets trtol to 1 whenever a code model is in the netlist. 3 reads the same charges
* within 0.01 % in about 60 % of the time; the analog default of 7 stopped runs at slow with a
* time step too small when the floating shifters flip during power-up (doc/failures.md, CI time)
set xtrtol=3
tran 50n 220u 0 200n uic
write hv.raw

let iel = i(vel)
let vc = v(dl) - v(stim)
let irail = -i(vdd) - i(vddl) - abs(iel)
let velmin = v(stim)
let velmin2 = v(ret)
let vhigh1 = v(stim) - v(vdd)
let vhigh2 = v(ret) - v(vdd)

* A legal pulse must never trip the watchdog
meas tran fault_max max v(fault) from=3u to=220u
let fault = 0
if fault_max > v(mid)[0]
  let fault = 1
end
print fault

* phase edges and the start of ARM, from the logic levels
foreach name t_arm t_r1 t_f1 t_r2 t_f2 t_sd t_end
  let $name = -1
end
meas tran t_arm when v(busy)=v(mid) rise=1 td=10u
meas tran t_end when v(busy)=v(mid) fall=1 td=10u
meas tran t_r1 when v(phase)=v(mid) rise=1 td=10u
meas tran t_f1 when v(phase)=v(mid) fall=1 td=10u
meas tran t_r2 when v(phase)=v(mid) rise=2 td=10u
meas tran t_f2 when v(phase)=v(mid) fall=2 td=10u
meas tran t_sd when v(sd)=v(mid) rise=1 td=10u

if t_arm > 0 and t_end > 0 and t_r1 > 0 and t_f1 > 0 and t_r2 > 0 and t_f2 > 0 and t_sd > 0
  * charge of each phase, split in the middle of the interphase
  let t_mid = (t_f1 + t_r2)/2
  let t_a = t_r1 - 1u
  let t_b = t_sd - 20n
  meas tran q1 integ iel from=$&t_a to=$&t_mid
  meas tran q2 integ iel from=$&t_mid to=$&t_b
  meas tran vc_sd find vc at=$&t_b
  * the cathodic phase carries current from ret through the load into stim
  let q_cath_nc = q1*1e9
  let q_anod_nc = -q2*1e9
  if q1 < 0
    let q_cath_nc = q2*1e9
    let q_anod_nc = -q1*1e9
  end
  let q_nom_nc = v(qnom)[0]
  let e1 = abs(q_cath_nc/q_nom_nc - 1)*100
  let e2 = abs(q_anod_nc/q_nom_nc - 1)*100
  let q_err_pct = e1
  if e2 > e1
    let q_err_pct = e2
  end
  let net_pct = abs(vc_sd)*10/q_nom_nc*100
  let net_pc = abs(vc_sd)*1e4

  * rail current less the electrode current, largest 1 us mean from ARM to the end of DIS
  let supply_ua = 0
  let t_w = t_arm
  while t_w < t_end - 1u
    let t_w2 = t_w + 1u
    meas tran iw avg irail from=$&t_w to=$&t_w2
    if iw*1e6 > supply_ua
      let supply_ua = iw*1e6
    end
    let t_w = t_w2
  end

  meas tran vmin1 min velmin from=10u to=220u
  meas tran vmin2 min velmin2 from=10u to=220u
  let v_min = vmin1
  if vmin2 < vmin1
    let v_min = vmin2
  end
  meas tran peak1 max vhigh1 from=10u to=220u
  meas tran peak2 max vhigh2 from=10u to=220u
  let v_peak = peak1
  if peak2 > peak1
    let v_peak = peak2
  end
  let t_arm_us = t_arm*1e6
  print t_arm_us q_cath_nc q_anod_nc q_err_pct net_pct net_pc supply_ua v_min v_peak
end
.endc
.end
