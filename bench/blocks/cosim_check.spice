* Sequencer d_cosim check

.include $ROOT/bench/sequencer_cosim.spice

* Supplies and control sources with 1 kOhm and 2 ns edges
vvddl vddl 0 {vddl}
vmid mid 0 {vddl/2}

* Rising clock edges at 0.25 us past each microsecond, clear of the reset release and the
* start edges. The clock repeats from a flat stretch because a PULSE source loses the
* breakpoint at the end of some rising edges (ngspice 45), which delays them by up to 10 ns.
vclk clk_s 0 pwl(0 0 0.25u 0 0.252u {vddl} 0.75u {vddl} 0.752u 0 1u 0) r=0u
rclk clk_s clk 1k
azero d_zero zero
.model zero d_pulldown
vrst rst_s 0 pwl(0 0 1u 0 1.002u {vddl})
rrst rst_s rst_n 1k
vstart start_s 0 pwl(0 0 1030u 0 1030.002u {vddl} 1031u {vddl} 1031.002u 0)
rstart start_s start 1k
* no watchdog here, fault held low
rfault fault 0 1k

xseq clk d_zero rst_n start fault q_busy q_refused q_en q_phase q_msw2 q_msw1 q_msw0 q_nsw3 q_nsw2
+ q_nsw1 q_nsw0 q_hs1 q_hs2 q_ls1 q_ls2 q_sd q_dump q_tick vddl 0 sequencer_cosim
+ anodic_first=0 mcode=7 ncode=15 t_cath=50 t_ip=10 t_anod=50 t_dis=20

* Every output leaves through a kit buffer
xbuf_busy busy q_busy vddl 0 sg13g2_buf_1
xbuf_tick tick q_tick vddl 0 sg13g2_buf_1
xbuf_refused refused q_refused vddl 0 sg13g2_buf_1
xbuf_en en q_en vddl 0 sg13g2_buf_1
xbuf_phase phase q_phase vddl 0 sg13g2_buf_1
xbuf_msw2 msw2 q_msw2 vddl 0 sg13g2_buf_1
xbuf_msw1 msw1 q_msw1 vddl 0 sg13g2_buf_1
xbuf_msw0 msw0 q_msw0 vddl 0 sg13g2_buf_1
xbuf_nsw3 nsw3 q_nsw3 vddl 0 sg13g2_buf_1
xbuf_nsw2 nsw2 q_nsw2 vddl 0 sg13g2_buf_1
xbuf_nsw1 nsw1 q_nsw1 vddl 0 sg13g2_buf_1
xbuf_nsw0 nsw0 q_nsw0 vddl 0 sg13g2_buf_1
xbuf_hs1 hs1 q_hs1 vddl 0 sg13g2_buf_1
xbuf_hs2 hs2 q_hs2 vddl 0 sg13g2_buf_1
xbuf_ls1 ls1 q_ls1 vddl 0 sg13g2_buf_1
xbuf_ls2 ls2 q_ls2 vddl 0 sg13g2_buf_1
xbuf_sd sd q_sd vddl 0 sg13g2_buf_1
xbuf_dump dump q_dump vddl 0 sg13g2_buf_1

* Buffer loads
cl_busy busy 0 20f
cl_tick tick 0 20f
cl_refused refused 0 20f
cl_en en 0 20f
cl_phase phase 0 20f
cl_msw2 msw2 0 20f
cl_msw1 msw1 0 20f
cl_msw0 msw0 0 20f
cl_nsw3 nsw3 0 20f
cl_nsw2 nsw2 0 20f
cl_nsw1 nsw1 0 20f
cl_nsw0 nsw0 0 20f
cl_hs1 hs1 0 20f
cl_hs2 hs2 0 20f
cl_ls1 ls1 0 20f
cl_ls2 ls2 0 20f
cl_sd sd 0 20f
cl_dump dump 0 20f

.control
set num_threads=1
save v(mid) v(busy) v(refused) v(en) v(phase) v(msw2) v(nsw3) v(hs1) v(hs2) v(ls1) v(ls2)
+ v(sd) v(dump)
tran 100n 1250u

* Preset every result so that a failed measurement prints nothing
foreach name busy_rise busy_fall phase_rise1 phase_fall1 phase_rise2 phase_fall2 hs1_fall
+ hs1_rise hs2_fall hs2_rise ls1_rise ls1_fall ls2_rise ls2_fall sd_fall sd_rise dump_fall1
+ dump_rise1 dump_fall2 dump_rise2 refused_max
  let $name = -1
end

* Edges at the buffer outputs after reset
meas tran busy_rise when v(busy)=v(mid) rise=1 td=2u
meas tran busy_fall when v(busy)=v(mid) fall=1 td=2u
meas tran phase_rise1 when v(phase)=v(mid) rise=1 td=2u
meas tran phase_fall1 when v(phase)=v(mid) fall=1 td=2u
meas tran phase_rise2 when v(phase)=v(mid) rise=2 td=2u
meas tran phase_fall2 when v(phase)=v(mid) fall=2 td=2u
meas tran hs1_fall when v(hs1)=v(mid) fall=1 td=2u
meas tran hs1_rise when v(hs1)=v(mid) rise=1 td=2u
meas tran hs2_fall when v(hs2)=v(mid) fall=1 td=2u
meas tran hs2_rise when v(hs2)=v(mid) rise=1 td=2u
meas tran ls1_rise when v(ls1)=v(mid) rise=1 td=2u
meas tran ls1_fall when v(ls1)=v(mid) fall=1 td=2u
meas tran ls2_rise when v(ls2)=v(mid) rise=1 td=2u
meas tran ls2_fall when v(ls2)=v(mid) fall=1 td=2u
meas tran sd_fall when v(sd)=v(mid) fall=1 td=2u
meas tran sd_rise when v(sd)=v(mid) rise=1 td=2u
meas tran dump_fall1 when v(dump)=v(mid) fall=1 td=2u
meas tran dump_rise1 when v(dump)=v(mid) rise=1 td=2u
meas tran dump_fall2 when v(dump)=v(mid) fall=2 td=2u
meas tran dump_rise2 when v(dump)=v(mid) rise=2 td=2u
meas tran refused_max max v(refused) from=2u to=1250u

* Print the edges in microseconds
set suffix = "_us"
foreach name busy_rise busy_fall phase_rise1 phase_fall1 phase_rise2 phase_fall2 hs1_fall
+ hs1_rise hs2_fall hs2_rise ls1_rise ls1_fall ls2_rise ls2_fall sd_fall sd_rise dump_fall1
+ dump_rise1 dump_fall2 dump_rise2
  if $name > 0
    let value = $name * 1e6
    echo "$name$suffix = $&value"
  end
end
if refused_max >= 0
  echo "refused_max_v = $&refused_max"
end

* Phase widths, interphase and the delay from the clock edge to each output
if phase_rise1 > 0 and phase_fall1 > 0
  let value = (phase_fall1 - phase_rise1) * 1e6
  echo "phase_high1_us = $&value"
end
if phase_rise2 > 0 and phase_fall2 > 0
  let value = (phase_fall2 - phase_rise2) * 1e6
  echo "phase_high2_us = $&value"
end
if phase_fall1 > 0 and phase_rise2 > 0
  let value = (phase_rise2 - phase_fall1) * 1e6
  echo "interphase_us = $&value"
end
if phase_rise1 > 0
  let value = (phase_rise1 - 1046.25e-6) * 1e9
  echo "phase_delay_ns = $&value"
end
if ls1_rise > 0
  let value = (ls1_rise - 1045.75e-6) * 1e9
  echo "ls1_delay_ns = $&value"
end
.endc

.end
