* Current-copy core

.subckt core it n0 n1 n2 n3 ms0 ms1 ms2 g x d2 vg3 vg3m y vref ib_av vdd vddl vss vss_m1 vss_m2
Xndac it n0 n1 n2 n3 y vref vdd vddl vss ndac_array
Xmdac g x d2 ms0 ms1 ms2 vddl vss vss_m1 vss_m2 mdac_array
Xav x d2 vg3 ib_av vdd vss amp_av

* regulating device M3, 15 uA at full scale; its gate vg3m is tied to vg3 one level up
XM3 y vg3m x vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
.ends core
