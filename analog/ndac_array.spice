* n-DAC unit array and fold mirror

.subckt ndac_array it n0 n1 n2 n3 y vref vdd vddl vss

* Every unit is a copy of N_ref, 2u x 20u at 1 uA, sized for 0.62 % sigma at full scale. Each unit
* has its own source switch, and N_ref an equal one that is always on. Narrow switches keep the
* leakage of the off units low at 85 C.

* reference diode N_ref
XNR it it sr vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSR sr vddl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 0, 1 unit switched by n0
XN1 c0 it s1 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS1 s1 n0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 1, 2 units switched by n1
XN2 c1 it s2 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2 s2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3 c1 it s3 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3 s3 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 2, 4 units switched by n2
XN4 c2 it s4 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4 s4 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN5 c2 it s5 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS5 s5 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN6 c2 it s6 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6 s6 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN7 c2 it s7 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS7 s7 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 3, 8 units switched by n3
XN8 c3 it s8 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS8 s8 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN9 c3 it s9 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS9 s9 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN10 c3 it s10 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS10 s10 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN11 c3 it s11 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS11 s11 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN12 c3 it s12 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS12 s12 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN13 c3 it s13 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS13 s13 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN14 c3 it s14 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS14 s14 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN15 c3 it s15 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS15 s15 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dummy ring as drawn: a row of ten above and below the array and one at each row end
XND vss vss vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=24

* The units' current rises 1.2 % per 100 mV of V_DS, so their drains must sit at V(it) for every
* code. Each bit has its own cascode, 2u x 1u per unit, and all four run at one current density
* and one V_GS, which a single cascode would not do.
XC0 vref vcg c0 vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 vref vcg c1 vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XC2 vref vcg c2 vss sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XC3 vref vcg c3 vss sg13_hv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* The cascode gate comes from a replica stack, an HV diode at the cascodes' current density on an
* LV diode at N_ref's density, so every c node sits at V(it). The stack runs on 0.5 uA copied from
* N_ref through a VDD mirror.

* copy of N_ref at half width, 0.5 uA, cascoded up to the VDD mirror
XNC nk it vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCC pk vddl nk vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPK pk pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPS vcg pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica stack: half a cascode unit on half of N_ref, with a minimum-width switch
XMR vcg vcg rb vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS rb rb rs vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSS rs wb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Without I_t the stack stops, and a floating vcg would leave the cascodes with nearly all of VDD
* across them. An HV PMOS then ties vcg to VDDL, so the c nodes sit near 0.8 V. A ratioed inverter
* on it (a 0.15-unit copy of N_ref against a weak PMOS) and a second inverter hand vcg back to the
* stack once the units carry 20 to 60 % of their final current. Tracking from the first nanoamps
* would put the c nodes near 0.3 V while vref is still within 0.4 V of VDD. The switch's n-well is
* on vcg, which runs above VDDL in operation at the slow corner. On VDD its gate would see 3.6 V
* in IDLE.
XWP w it vddl vddl sg13_lv_pmos w=0.3u l=70u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWN w it vss vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XVP wb w vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XVN wb w vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPP vcg wb vddl vcg sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fold mirror, 36u x 3.5u for 0.4 % sigma and vref near 1.95 V at 15 uA and 3.0 V
XPD vref vref vdd vdd sg13_hv_pmos w=36u l=3.5u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
XPO y vref vdd vdd sg13_hv_pmos w=36u l=3.5u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u

.ends ndac_array
