* Sequencer in d_cosim

* Sequencer in Icarus, pulse settings as parameters; outputs at VDDL levels for the kit's buffers.
* The clock is clk, through the input hysteresis, or-ed with the digital clock d_fast. A bench
* passes long idle stretches with d_fast, because a digital clock forces no analog time steps.
.subckt sequencer_cosim clk d_fast rst_n start fault busy refused en phase msw2 msw1 msw0 nsw3 nsw2
+ nsw1 nsw0 hs1 hs2 ls1 ls2 sd dump tick vddl vss
+ anodic_first=0 mcode=7 ncode=15 t_cath=50 t_ip=10 t_anod=50 t_dis=20

* Setting bits as logic levels, MSB first
vanodic_first s_anodic_first 0 {vddl*(anodic_first)}
vncode3 s_ncode3 0 {vddl*(floor(ncode/8)-2*floor(ncode/16))}
vncode2 s_ncode2 0 {vddl*(floor(ncode/4)-2*floor(ncode/8))}
vncode1 s_ncode1 0 {vddl*(floor(ncode/2)-2*floor(ncode/4))}
vncode0 s_ncode0 0 {vddl*(floor(ncode/1)-2*floor(ncode/2))}
vmcode2 s_mcode2 0 {vddl*(floor(mcode/4)-2*floor(mcode/8))}
vmcode1 s_mcode1 0 {vddl*(floor(mcode/2)-2*floor(mcode/4))}
vmcode0 s_mcode0 0 {vddl*(floor(mcode/1)-2*floor(mcode/2))}
vt_cath7 s_t_cath7 0 {vddl*(floor(t_cath/128)-2*floor(t_cath/256))}
vt_cath6 s_t_cath6 0 {vddl*(floor(t_cath/64)-2*floor(t_cath/128))}
vt_cath5 s_t_cath5 0 {vddl*(floor(t_cath/32)-2*floor(t_cath/64))}
vt_cath4 s_t_cath4 0 {vddl*(floor(t_cath/16)-2*floor(t_cath/32))}
vt_cath3 s_t_cath3 0 {vddl*(floor(t_cath/8)-2*floor(t_cath/16))}
vt_cath2 s_t_cath2 0 {vddl*(floor(t_cath/4)-2*floor(t_cath/8))}
vt_cath1 s_t_cath1 0 {vddl*(floor(t_cath/2)-2*floor(t_cath/4))}
vt_cath0 s_t_cath0 0 {vddl*(floor(t_cath/1)-2*floor(t_cath/2))}
vt_ip7 s_t_ip7 0 {vddl*(floor(t_ip/128)-2*floor(t_ip/256))}
vt_ip6 s_t_ip6 0 {vddl*(floor(t_ip/64)-2*floor(t_ip/128))}
vt_ip5 s_t_ip5 0 {vddl*(floor(t_ip/32)-2*floor(t_ip/64))}
vt_ip4 s_t_ip4 0 {vddl*(floor(t_ip/16)-2*floor(t_ip/32))}
vt_ip3 s_t_ip3 0 {vddl*(floor(t_ip/8)-2*floor(t_ip/16))}
vt_ip2 s_t_ip2 0 {vddl*(floor(t_ip/4)-2*floor(t_ip/8))}
vt_ip1 s_t_ip1 0 {vddl*(floor(t_ip/2)-2*floor(t_ip/4))}
vt_ip0 s_t_ip0 0 {vddl*(floor(t_ip/1)-2*floor(t_ip/2))}
vt_anod7 s_t_anod7 0 {vddl*(floor(t_anod/128)-2*floor(t_anod/256))}
vt_anod6 s_t_anod6 0 {vddl*(floor(t_anod/64)-2*floor(t_anod/128))}
vt_anod5 s_t_anod5 0 {vddl*(floor(t_anod/32)-2*floor(t_anod/64))}
vt_anod4 s_t_anod4 0 {vddl*(floor(t_anod/16)-2*floor(t_anod/32))}
vt_anod3 s_t_anod3 0 {vddl*(floor(t_anod/8)-2*floor(t_anod/16))}
vt_anod2 s_t_anod2 0 {vddl*(floor(t_anod/4)-2*floor(t_anod/8))}
vt_anod1 s_t_anod1 0 {vddl*(floor(t_anod/2)-2*floor(t_anod/4))}
vt_anod0 s_t_anod0 0 {vddl*(floor(t_anod/1)-2*floor(t_anod/2))}
vt_dis7 s_t_dis7 0 {vddl*(floor(t_dis/128)-2*floor(t_dis/256))}
vt_dis6 s_t_dis6 0 {vddl*(floor(t_dis/64)-2*floor(t_dis/128))}
vt_dis5 s_t_dis5 0 {vddl*(floor(t_dis/32)-2*floor(t_dis/64))}
vt_dis4 s_t_dis4 0 {vddl*(floor(t_dis/16)-2*floor(t_dis/32))}
vt_dis3 s_t_dis3 0 {vddl*(floor(t_dis/8)-2*floor(t_dis/16))}
vt_dis2 s_t_dis2 0 {vddl*(floor(t_dis/4)-2*floor(t_dis/8))}
vt_dis1 s_t_dis1 0 {vddl*(floor(t_dis/2)-2*floor(t_dis/4))}
vt_dis0 s_t_dis0 0 {vddl*(floor(t_dis/1)-2*floor(t_dis/2))}

* Control inputs with hysteresis: high above 0.7 VDDL, low below 0.3 VDDL. A plain
* adc_bridge reports X between its thresholds, and Verilog counts 0-X-1 as two rising edges.
aabove_high [clk rst_n start fault] [clk_high rst_n_high start_high fault_high] above_high
aabove_low [clk rst_n start fault] [clk_low rst_n_low start_low fault_low] above_low
ainv_clk clk_low clk_under inverter
ainv_rst_n rst_n_low rst_n_under inverter
ainv_start start_low start_under inverter
ainv_fault fault_low fault_under inverter
apull enable pullup
alatch_clk clk_high clk_under enable NULL NULL d_clk_pin NULL schmitt
aclk [d_clk_pin d_fast] d_clk or_gate
alatch_rst_n rst_n_high rst_n_under enable NULL NULL rst_n_level NULL schmitt
alatch_start start_high start_under enable NULL NULL d_start NULL schmitt
alatch_fault fault_high fault_under enable NULL NULL d_fault NULL schmitt

* Pulse rst_n high from 1 to 2 ns. Icarus takes its inputs as 0 at time 0 without an event,
* so without the falling edge at 2 ns every flop stays X until a clock edge under reset.
vpowerup s_powerup 0 pwl(0 0 1n 0 1.002n {vddl} 2n {vddl} 2.002n 0)
apowerup [s_powerup] [powerup] above_mid
aor_rst_n [rst_n_level powerup] d_rst_n or_gate

* Setting bits are static levels
asettings [s_anodic_first s_ncode3 s_ncode2 s_ncode1 s_ncode0 s_mcode2 s_mcode1 s_mcode0
+ s_t_cath7 s_t_cath6 s_t_cath5 s_t_cath4 s_t_cath3 s_t_cath2 s_t_cath1 s_t_cath0 s_t_ip7
+ s_t_ip6 s_t_ip5 s_t_ip4 s_t_ip3 s_t_ip2 s_t_ip1 s_t_ip0 s_t_anod7 s_t_anod6 s_t_anod5
+ s_t_anod4 s_t_anod3 s_t_anod2 s_t_anod1 s_t_anod0 s_t_dis7 s_t_dis6 s_t_dis5 s_t_dis4 s_t_dis3
+ s_t_dis2 s_t_dis1 s_t_dis0]
+ [d_anodic_first d_ncode3 d_ncode2 d_ncode1 d_ncode0 d_mcode2 d_mcode1 d_mcode0 d_t_cath7
+ d_t_cath6 d_t_cath5 d_t_cath4 d_t_cath3 d_t_cath2 d_t_cath1 d_t_cath0 d_t_ip7 d_t_ip6 d_t_ip5
+ d_t_ip4 d_t_ip3 d_t_ip2 d_t_ip1 d_t_ip0 d_t_anod7 d_t_anod6 d_t_anod5 d_t_anod4 d_t_anod3
+ d_t_anod2 d_t_anod1 d_t_anod0 d_t_dis7 d_t_dis6 d_t_dis5 d_t_dis4 d_t_dis3 d_t_dis2 d_t_dis1
+ d_t_dis0] to_digital

* Port order is the module's, inputs then outputs, vectors MSB first
aseq [d_clk d_rst_n d_start d_anodic_first d_ncode3 d_ncode2 d_ncode1 d_ncode0 d_mcode2 d_mcode1
+ d_mcode0 d_t_cath7 d_t_cath6 d_t_cath5 d_t_cath4 d_t_cath3 d_t_cath2 d_t_cath1 d_t_cath0
+ d_t_ip7 d_t_ip6 d_t_ip5 d_t_ip4 d_t_ip3 d_t_ip2 d_t_ip1 d_t_ip0 d_t_anod7 d_t_anod6 d_t_anod5
+ d_t_anod4 d_t_anod3 d_t_anod2 d_t_anod1 d_t_anod0 d_t_dis7 d_t_dis6 d_t_dis5 d_t_dis4 d_t_dis3
+ d_t_dis2 d_t_dis1 d_t_dis0 d_fault]
+ [q_busy q_refused q_en q_phase q_msw2 q_msw1 q_msw0 q_nsw3 q_nsw2 q_nsw1 q_nsw0 q_hs1 q_hs2
+ q_ls1 q_ls2 q_sd q_dump q_tick] sequencer
adac [q_busy q_refused q_en q_phase q_msw2 q_msw1 q_msw0 q_nsw3 q_nsw2 q_nsw1 q_nsw0 q_hs1 q_hs2
+ q_ls1 q_ls2 q_sd q_dump q_tick]
+ [busy refused en phase msw2 msw1 msw0 nsw3 nsw2 nsw1 nsw0 hs1 hs2
+ ls1 ls2 sd dump tick] to_analog

* Set later than the reset input clears, so a step across a whole edge never gives S and R
* together (the latch would show X for 1 ps)
.model above_high adc_bridge(in_low={0.7*vddl} in_high={0.7*vddl} rise_delay=10p fall_delay=1p)
.model above_low adc_bridge(in_low={0.3*vddl} in_high={0.3*vddl} rise_delay=1p fall_delay=1p)
.model above_mid adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model or_gate d_or(rise_delay=1p fall_delay=1p)
.model pullup d_pullup
.model schmitt d_srlatch(sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p)
.model to_digital adc_bridge(in_low={0.3*vddl} in_high={0.7*vddl}
+ rise_delay=1p fall_delay=1p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/logic/build/sequencer.vvp"] delay=100p
.model to_analog dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=5n t_fall=5n)

.ends
