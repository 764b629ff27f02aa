* Clock lost in a full-scale cathodic phase, whole channel with its sequencer and watchdog

.include $ROOT/analog/junstim.spice
.include $ROOT/analog/isink.spice
.include $ROOT/analog/core.spice
.include $ROOT/analog/ctrl_buffers.spice
.include $ROOT/analog/switch_array.spice
.include $ROOT/bench/sequencer_cosim.spice
.include $ROOT/build/hv_save_cutoff.spice

* vectors the measurements use, beside every HV device net
.save v(mid) v(phase) v(sd) v(clk) v(rst_n) v(fault) v(stim) v(ret) v(dl) v(xdut.xsw.s1) i(vel)

* stop = 1 holds the clock high after the 25th rising edge of the phase, stop = 0 low after the
* following fall. reset = 1 keeps the clock running and pulls rst_n low after that edge instead.
.param stop=1 reset=0 rload=10000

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

* Clock as in the pulse bench: the hold-off passes on a digital 20 MHz clock from 5 us to
* 60.1 us, and from 60.25 us the clock is 1 MHz with 20 ns edges through 1 kOhm, rising 0.25 us
* past each microsecond. Start comes at 70 us, so the cathodic phase begins at the edge of
* 86.25 us and its 25th edge is at 111.25 us. The clock is gated half way through the level it
* stops at (111.5 us high, 112 us low), so the gate makes no edge of its own.
Vfast fast_s 0 PWL(0 0 5u 0 5.002u {vddl} 60.1u {vddl} 60.102u 0)
Afast [fast_s] [d_fast_on] fast_level
Voscrate oscrate 0 1
Aosc oscrate d_osc clock20
Agate [d_osc d_fast_on] d_fast gate
.model fast_level adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl})
.model clock20 d_osc(cntl_array=[0 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)
.model gate d_and
Vclk clk_r 0 PWL(0 0 0.25u 0 0.27u {vddl} 0.75u {vddl} 0.77u 0 1u 0) td=60u r=0u
Vrun run 0 PWL(0 1 {111.5u + 0.5u*(1 - stop)} 1 {111.502u + 0.5u*(1 - stop)} {reset})
Bclk clk_s 0 V = v(clk_r)*v(run) + {vddl*stop}*(1 - v(run))
Rclk clk_s clk 1k
Vrst rst_s 0 PWL(0 0 3u 0 3.002u {vddl} 111.5u {vddl} 111.502u {vddl*(1 - reset)})
Rrst rst_s rst_n 1k
Vstart start_s 0 PWL(0 0 70u 0 70.002u {vddl} 71u {vddl} 71.002u 0)
Rstart start_s start 1k

Xseq clk d_fast rst_n start fault busy refused en phase ms2 ms1 ms0 n3 n2 n1 n0 hs1 hs2 ls1 ls2
+ sd dump tick vddl 0 sequencer_cosim
+ anodic_first=0 mcode=7 ncode=15 t_cath=50 t_ip=10 t_anod=50 t_dis=20

Xdut iref stim ret t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 hs1 hs2 ls1 ls2 sd dump
+ tick busy rst_n fault vdd vddl 0 junstim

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
tran 50n 116u 0 200n uic
write hv.raw

let iel = i(vel)
let vc = v(dl) - v(stim)
let velmin = v(stim)
let velmin2 = v(ret)

* The SD switch is taken as closed once its gate on the stim side is half way from stim to vgl
let sd_gate = v(xdut.xsw.s1) - (v(stim) + v(xdut.xsw.vgl))/2

foreach name t_r1 t_last t_closed t_fault t_rst t_off t_open
  let $name = -1
end
meas tran t_r1 when v(phase)=v(mid) rise=1 td=10u
if t_r1 > 0
  meas tran t_last when v(clk)=v(mid) rise=25 td=$&t_r1
end
if t_last > 0
  meas tran t_closed when sd_gate=0 fall=1 td=$&t_last
  meas tran t_fault when v(fault)=v(mid) rise=1 td=$&t_last
  meas tran t_rst when v(rst_n)=v(mid) fall=1 td=$&t_last
end
let fault = 0
if t_fault > 0
  let fault = 1
end
print fault

* A trip before the clock stops would cut a legal pulse: ARM and 25 clocks of a full-scale phase
let t_first = -1
meas tran t_first when v(fault)=v(mid) rise=1 td=3u
let early_trip = 0
if t_first > 0 and t_first < t_last
  let early_trip = 1
end
print early_trip

* From the fault, or from rst_n low, to the current below 1 uA and to LS1 open, its gate half
* way from vgh to vgl
let t_event = t_fault
if t_fault < 0
  let t_event = t_rst
end
let i_abs = abs(iel)
let ls_gate = v(xdut.xsw.xhb.gl1) - (v(xdut.vgh) + v(xdut.xsw.vgl))/2
if t_event > 0
  meas tran t_off when i_abs=1u fall=1 td=$&t_event
  meas tran t_open when ls_gate=0 fall=1 td=$&t_event
end
if t_off > 0 and t_open > 0
  let t_off_ns = (t_off - t_event)*1e9
  let t_open_ns = (t_open - t_event)*1e9
  print t_off_ns t_open_ns
end

if t_r1 > 0 and t_last > 0 and t_closed > 0
  * charge from the start of the phase to SD closed, and the double layer then
  let t_a = t_r1 - 1u
  meas tran q1 integ iel from=$&t_a to=$&t_closed
  meas tran vc_closed find vc at=$&t_closed
  let q_nc = q1*1e9
  let v_dl = vc_closed
  let t_dis_us = (t_closed - t_last)*1e6
  let t_phase_us = (t_last - t_r1)*1e6

  * lowest electrode voltage from the phase on
  meas tran vmin1 min velmin from=$&t_r1 to=116u
  meas tran vmin2 min velmin2 from=$&t_r1 to=116u
  let v_min = vmin1
  if vmin2 < vmin1
    let v_min = vmin2
  end
  print q_nc v_dl t_dis_us t_phase_us v_min
end
.endc
.end
