* Electrode excursion above VDD at 1 kOhm + 10 nF

.include $ROOT/analog/isink.spice
.include $ROOT/analog/core.spice
.include $ROOT/analog/ctrl_buffers.spice
.include $ROOT/analog/switch_array.spice
.include $ROOT/bench/sequencer_cosim.spice

* vectors the measurements use
.save v(phase) v(sd) v(mid) v(pol) v(vdd) v(stim) v(ret) v(dl) i(vel) i(vamp)
.save @n.xsw.xhb.xls1.nsg13_hv_nmos[iavl] @n.xsw.xhb.xls2.nsg13_hv_nmos[iavl]

.param rload=1000 anodic=0

* supplies ramp up from zero over 2 us
Vdd vdd 0 PWL(0 0 2u {vdd})
Vddl vddl 0 PWL(0 0 2u {vddl})
Vmid mid 0 {vddl/2}
Vpol pol 0 {anodic}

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
+ anodic_first={anodic} mcode=7 ncode=15 t_cath=50 t_ip=10 t_anod=50 t_dis=20

* the channel as in junstim, with the sink current measured between the guard and the bridge
Xbuf t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 hs1 hs2 ls1 ls2 sd dump
+ t0_b t1_b t2_b t3_b t4_b en_b phase_b ms0_b ms1_b ms2_b n0_b n1_b n2_b n3_b hs1_b hs2_b ls1_b ls2_b sd_b dump_b
+ vddl 0 ctrl_buffers
Xsink iref t0_b t1_b t2_b t3_b t4_b en_b phase_b ms0_b ms1_b ms2_b n0_b n1_b n2_b n3_b sinks ib_rail
+ vgh vdd vddl 0 isink
Vamp sink sinks 0
Xsw sink stim ret hs1_b hs2_b ls1_b ls2_b sd_b dump_b ib_rail vgh vdd vddl 0 switch_array
Cw_sink sink 0 40f
* The clock watchdog is left out and the sequencer's fault input held low. It reads only tick,
* busy and rst_n and takes no current from the current path, and the steps it takes at each tick
* edge tripled the time of the channel benches that carry it. The pulse bench runs it with the
* whole channel, and its own bench holds its trip range.
Vfault fault 0 0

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
let isk = i(vamp)
let vtop = v(stim)
let polarity = v(pol)
if polarity[0] < 0.5
  let vtop = v(ret)
end
let vover = vtop - v(vdd)
* The sink-side low switch works as a cascode with up to 2.5 V across it in the second phase,
* and its impact ionization passes a few tens of nA from the electrode to the substrate at fast
* and 0 C. That current is not leakage of the off switches, so it is taken out and shown apart.
let isub = @n.xsw.xhb.xls1.nsg13_hv_nmos[iavl] + @n.xsw.xhb.xls2.nsg13_hv_nmos[iavl]
let ileak = abs(iel) - isk - isub
let vhigh1 = v(stim) - v(vdd)
let vhigh2 = v(ret) - v(vdd)

foreach name t_r1 t_f1 t_r2 t_f2 t_sd t_low
  let $name = -1
end
meas tran t_r1 when v(phase)=v(mid) rise=1 td=10u
meas tran t_f1 when v(phase)=v(mid) fall=1 td=10u
meas tran t_r2 when v(phase)=v(mid) rise=2 td=10u
meas tran t_f2 when v(phase)=v(mid) fall=2 td=10u
meas tran t_sd when v(sd)=v(mid) rise=1 td=10u

if t_r1 > 0 and t_f1 > 0 and t_r2 > 0 and t_f2 > 0 and t_sd > 0
  * Off high side and SD current from the swap, half a clock before the second phase, while
  * that phase's electrode is above VDD, and the charge they pass up to the end of the phase
  let t_swap = t_r2 - 0.52u
  let t_a = t_r2 + 0.1u
  meas tran t_low when vover=0 fall=1 td=$&t_a
  if t_low < 0
    let t_low = t_f2
  end
  if t_low > t_r2
    meas tran q_leak integ ileak from=$&t_swap to=$&t_low
    meas tran q_lost integ ileak from=$&t_swap to=$&t_f2
    meas tran q_sub integ isub from=$&t_swap to=$&t_f2
    let off_leak_na = abs(q_leak)/(t_low - t_swap)*1e9
    let q_lost_pc = q_lost*1e12
    let isub_pc = q_sub*1e12
    print off_leak_na q_lost_pc isub_pc
  end

  let t_c = t_sd - 20n
  meas tran vc_sd find vc at=$&t_c
  let net_pct = abs(vc_sd)*10e-9/5.25e-9*100
  meas tran peak1 max vhigh1 from=10u to=220u
  meas tran peak2 max vhigh2 from=10u to=220u
  let v_peak = peak1
  if peak2 > peak1
    let v_peak = peak2
  end
  print net_pct v_peak
end
.endc
.end
