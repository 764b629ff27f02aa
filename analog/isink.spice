* Programmable current sink

.subckt isink iref t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 sink ib_rail vdd vddl vss
Xiref iref t0 t1 t2 t3 t4 en it ib_av ib_zm ib_out ib_rail vdd vddl vss iref_mirror
Xcore it n0 n1 n2 n3 ms0 ms1 ms2 g x d2 vg3 vg3 y vref ib_av vdd vddl vss core
Xzm y y vref g ib_zm en vdd vddl vss amp_zm
Xguard d2 sink phase ib_out vdd vddl vss out_guard

* wire estimates between blocks
Cw_it it vss 10f
Cw_g g vss 15f
Cw_d2 d2 vss 15f
.ends isink
