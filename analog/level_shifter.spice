* Gate level shifters

* VDDL logic to a 0..vgh pair. o rises about 100 ns late, so a switch that
* turns on lags one that turns off and the two high sides never conduct together.
.subckt level_shifter in o ob vgh vbd vddl vss

* input inverter, minimum LV
XI1 inb in vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2 inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull-downs, LV wide for the weak 1.08 V drive
XD1 n1 in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2 n2 inb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascodes with gates at vddl hold the LV drains below 1.32 V; W sets the win over the latch
XK1 xb vddl n1 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XK2 x vddl n2 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch, weak and long so the pull-downs win at slow
XL1 x xb vgh vgh sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2 xb x vgh vgh sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* o rise, short switch under a long limiter so xb does not couple into o
XA1 o xb na vgh sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA3 na vbd vgh vgh sg13_hv_pmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* o fall, fast release of the turn-on leg
XA2 o xb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* o delay capacitor
XCO o vss cap_cmim w=6u l=6u

* ob, fast both ways
XB1 ob x vgh vgh sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB2 ob x vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
Cw_o o vss 5f
Cw_ob ob vss 10f
.ends level_shifter
