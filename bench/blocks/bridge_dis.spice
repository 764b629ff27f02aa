* H-bridge block bench: passive discharge held in DIS, both polarities

.include $ROOT/analog/switch_array.spice

* vectors the measurements use
.save v(dl_a) v(dl_b)

.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 itl1=1000
.nodeset v(xa.vgh)=2.7 v(xb.vgh)=2.7 v(xa.vgl)=0.8 v(xb.vgl)=0.8
.nodeset v(stim_a)={vdd} v(ret_a)={vdd} v(stim_b)={vdd} v(ret_b)={vdd}

* supplies
Vvddl vddl 0 {vddl}
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd}

* rail bias, 1 uA sunk as the bias block does
Ibr_a ibr_a 0 1u
Rbr_a ibr_a 0 100meg
Ibr_b ibr_b 0 1u
Rbr_b ibr_b 0 100meg

* Each double layer is an uncharged 10 nF in series with a source that steps
* to 0.56 V at 60 us, after the rails have settled. From then on this is a
* 10 nF charged to 0.56 V in the sense that lifts the free electrode.

* copy a: DIS after a cathodic-first pulse (HS1 and SD on), ret lifted
Xa sink_a stim_a ret_a vddl 0 0 0 vddl vddl ibr_a vgh_a vdd_a vddl 0 switch_array
Rel_a stim_a dl_a 10k
Cdl_a dl_a q_a 10n
Vdl_a q_a ret_a PWL(0 0 60u 0 60.002u -0.56)

* copy b: DIS after an anodic-first pulse (HS2 and SD on), stim lifted
Xb sink_b stim_b ret_b 0 vddl 0 0 vddl vddl ibr_b vgh_b vdd_b vddl 0 switch_array
Rel_b stim_b dl_b 10k
Cdl_b dl_b q_b 10n
Vdl_b q_b ret_b PWL(0 0 60u 0 60.002u 0.56)

.control
set num_threads=1

* keep nothing from the first 55 us, while the rails settle
tran 50n 360u 55u 200n

* time for each double layer to fall to 1/e of its start
let vca = v(ret_a) - v(dl_a)
let vcb = v(dl_b) - v(ret_b)
let v0a = 0
let v0b = 0
meas tran v0a find vca at=60.01u
meas tran v0b find vcb at=60.01u
let ta = v0a*exp(-1)
let tb = v0b*exp(-1)
let t1a = -1
let t1b = -1
meas tran t1a when vca=$&ta td=60.01u
meas tran t1b when vcb=$&tb td=60.01u
if t1a gt 0 and t1b gt 0
  let tau_us = ((t1a gt t1b ? t1a : t1b) - 60.002e-6)*1e6
  print tau_us
end
.endc
.end
