* Junstim channel

.subckt junstim iref stim ret t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3
+ hs1 hs2 ls1 ls2 sd dump tick busy rst_n fault vdd vddl vss
Xbuf t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 hs1 hs2 ls1 ls2 sd dump
+ t0_b t1_b t2_b t3_b t4_b en_b phase_b ms0_b ms1_b ms2_b n0_b n1_b n2_b n3_b hs1_b hs2_b ls1_b ls2_b sd_b dump_b
+ vddl vss ctrl_buffers
Xsink iref t0_b t1_b t2_b t3_b t4_b en_b phase_b ms0_b ms1_b ms2_b n0_b n1_b n2_b n3_b sink ib_rail
+ vgh vdd vddl vss isink
Xsw sink stim ret hs1_b hs2_b ls1_b ls2_b sd_b dump_b ib_rail vgh vdd vddl vss switch_array
Xwbuf tick busy rst_n tick_b busy_b rst_n_b vddl vss watchdog_buffers
Xwd iref tick_b busy_b rst_n_b fault vddl vss watchdog

* wire estimates, sink runs from the guard to the bridge, fault to the pin and the sequencer
Cw_sink sink vss 40f
Cw_fault fault vss 30f
.ends junstim
