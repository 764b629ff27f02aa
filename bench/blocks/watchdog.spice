* Clock watchdog with its bias from the I_ref mirror

.include $ROOT/analog/iref_mirror.spice
.include $ROOT/analog/watchdog.spice

.save v(mid) v(periodv) v(tick) v(busy) v(rst_n) v(fault)
.save v(xwd.cta) v(xwd.ctb) v(xwd.vth) i(vddl_wd)

.param period=1.0204u

* supplies ramp up from zero over 2 us, the watchdog on its own VDDL source
Vdd vdd 0 PWL(0 0 2u {vdd})
Vddl vddl 0 PWL(0 0 2u {vddl})
Vddl_wd vddl_wd vddl 0
Vmid mid 0 {vddl/2}

* tick period, read by the measurements
Vperiod periodv 0 {period}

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

Xiref iref t0 t1 t2 t3 t4 en it ib_av ib_zm ib_out ib_rail ib_reg ib_bleed ib_vq vdd vddl 0
+ iref_mirror
Vav ib_av 0 {vdd}
Vzm ib_zm 0 {vdd}
Vout ib_out 0 {vdd}
Vrail ib_rail 0 {vdd}
Vreg ib_reg 0 {vdd}
Vbleed ib_bleed 0 {vdd}
Vvq ib_vq 0 {vdd}

* Two starts, each with tick at the slowest legal period. The first starts from zero bias: reset
* released at 3 us, busy high at 3.5 us, eight tick edges from 4.5 us, so tick stops low and C_a
* runs out. Busy falls at 14 us and reset clears the fault from 14.2 to 14.5 us. The second has
* busy high at 15 us and nine edges from 16 us, so tick stops high and C_b runs out.
Vrst rst_s 0 PWL(0 0 3u 0 3.002u {vddl} 14.2u {vddl} 14.202u 0 14.5u 0 14.502u {vddl})
Vbusy busy_s 0 PWL(0 0 3.5u 0 3.502u {vddl} 14u {vddl} 14.002u 0 15u 0 15.002u {vddl})
Vtick tick_s 0 PWL(0 0 {4.5u} 0 {4.5u+2n} {vddl} {4.5u+1*period} {vddl} {4.5u+1*period+2n} 0
+ {4.5u+2*period} 0 {4.5u+2*period+2n} {vddl} {4.5u+3*period} {vddl} {4.5u+3*period+2n} 0
+ {4.5u+4*period} 0 {4.5u+4*period+2n} {vddl} {4.5u+5*period} {vddl} {4.5u+5*period+2n} 0
+ {4.5u+6*period} 0 {4.5u+6*period+2n} {vddl} {4.5u+7*period} {vddl} {4.5u+7*period+2n} 0 {15u} 0
+ {16u} 0 {16u+2n} {vddl} {16u+1*period} {vddl} {16u+1*period+2n} 0 {16u+2*period} 0
+ {16u+2*period+2n} {vddl} {16u+3*period} {vddl} {16u+3*period+2n} 0 {16u+4*period} 0
+ {16u+4*period+2n} {vddl} {16u+5*period} {vddl} {16u+5*period+2n} 0 {16u+6*period} 0
+ {16u+6*period+2n} {vddl} {16u+7*period} {vddl} {16u+7*period+2n} 0 {16u+8*period} 0
+ {16u+8*period+2n} {vddl})
Rrst rst_s rst_b 1k
Rbusy busy_s busy_b 1k
Rtick tick_s tick_b 1k

* logic inputs through kit buffers, as in the channel
Xbrst rst_n rst_b vddl 0 sg13g2_buf_1
Xbbusy busy busy_b vddl 0 sg13g2_buf_1
Xbtick tick tick_b vddl 0 sg13g2_buf_1

Xwd iref tick busy rst_n fault vddl_wd 0 watchdog
Cfault fault 0 30f

.control
set num_threads=1
tran 10n 26.5u 0 50n uic

* last tick edge of each start
let period = v(periodv)[0]
let t_last1 = 4.501u + 7*period
let t_last2 = 16.001u + 8*period
let t_clear = 14.2u

* Count trips before the last edge of either start, at the slowest legal period
foreach name t_fault1 t_cleared t_fault2
  let $name = -1
end
meas tran t_fault1 when v(fault)=v(mid) rise=1
meas tran t_cleared when v(fault)=v(mid) fall=1
meas tran t_fault2 when v(fault)=v(mid) rise=2
let legal_trips = 0
if t_fault1 > 0 and t_fault1 < t_last1
  let legal_trips = legal_trips + 1
end
if t_fault2 > 0 and t_fault2 < t_last2
  let legal_trips = legal_trips + 1
end
print legal_trips

* Trip time of each capacitor, both printed as t_trip_us
if t_fault1 > t_last1 and t_cleared > t_clear and t_fault2 > t_last2
  let t_trip_us = (t_fault1 - t_last1)*1e6
  print t_trip_us
  let t_trip_us = (t_fault2 - t_last2)*1e6
  print t_trip_us
  let t_clear_ns = (t_cleared - t_clear)*1e9

  * What each capacitor holds when its ramp starts, against V_th
  let t_a = t_last1 - 5n
  let t_b = t_last2 - 5n
  meas tran v_a find v(xwd.cta) at=$&t_a
  meas tran v_b find v(xwd.ctb) at=$&t_b
  meas tran v_th find v(xwd.vth) at=$&t_b
  let residual_pct = abs(v_a)/v_th*100
  if abs(v_b) > abs(v_a)
    let residual_pct = abs(v_b)/v_th*100
  end
  let v_th_mv = v_th*1e3

  * supply of the watchdog alone while a capacitor charges
  meas tran i_wd avg i(vddl_wd) from=17u to=23u
  let supply_ua = -i_wd*1e6
  print t_clear_ns residual_pct v_th_mv supply_ua
end
.endc
.end
