* Programmable current sink

.subckt isink iref t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 sink ib_rail vgh vdd vddl vss
Xiref iref t0 t1 t2 t3 t4 en it ib_av ib_zm ib_out ib_rail ib_reg vf ib_vq vdd vddl vss iref_mirror
Xreg vf vf ib_vq ib_reg vdd vss vf_reg
Xcore it n0 n1 n2 n3 ms0 ms1 ms2 g x d2 vg3 vg3 y vref ib_av vf vddl vss vss vss core
Xzm y y vref g ib_zm en vf vddl vss amp_zm
Xguard d2 sink phase ib_out vf vddl vss out_guard

* Tie y to vref while en is low, so when en rises y starts next to its operating level and the
* fold's n*I_t does not have to charge it from ground. The switch sees y = vref in operation, so its
* leakage costs nothing there. Its n-well is on vf, the highest level either terminal reaches. The
* shifter needs no timed turn-on, so its limiter gate is at ground.
Xshen en en_hv en_hvb vgh vss vddl vss level_shifter
XPY y en_hv vref vf sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates between blocks
Cw_it it vss 10f
Cw_g g vss 15f
Cw_d2 d2 vss 15f
Cw_vf vf vss 30f
.ends isink
