* n-DAC unit array and fold mirror

.subckt ndac_array it n0 n1 n2 n3 y vref vdd vddl vss

* Every unit is a 2u x 20u copy of the reference diode N_ref, sized for 0.55 % sigma at full scale.
* N_ref is two units in parallel, so each unit sinks I_t/2 and the fold carries n*I_t/2. Every unit
* has its own source switch, and so does each half of N_ref, always on. The switches are minimum
* length, which leaks least in this kit (about 1 nA at 85 C against 8 nA at 0.5 um); fourteen off
* units still add about 3 % to the code-1 current at the fast corner.

* reference diode N_ref, two units
XNR it it sr vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSR sr vddl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNR2 it it sr2 vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSR2 sr2 vddl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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

* dummies as drawn: a row of nine above and below the array, one at each end of the three unit
* rows and the four corners of the pattern
XND vss vss vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=28

* The units' current rises 1.2 % per 100 mV of V_DS, so their drains must sit at V(it) for every
* code. Each bit has its own cascode, 2u x 1u per unit, and all four run at one current density
* and one V_GS, which a single cascode would not do.
XC0 vref vcg c0 vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 vref vcg c1 vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XC2 vref vcg c2 vss sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XC3 vref vcg c3 vss sg13_hv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* The cascode gate comes from a replica stack, an HV diode at the cascodes' current density on an
* LV diode at N_ref's density, so every c node sits at V(it). The stack runs on 0.25 uA copied from
* N_ref through a mirror on the regulated supply.

* copy of one N_ref unit at half width, 0.25 uA, cascoded up to the mirror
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
* and a second inverter hand vcg back to the stack once the units carry 15 to 40 % of their final
* current. Its pull-down is one full unit's copy of N_ref and its pull-up a long PMOS fully on, so
* the threshold is set by two saturated currents. A pull-up gated by it ran near its threshold, and
* at VDDL 1.32 V it held vcg at VDDL even at the final current. Tracking from the first nanoamps
* would put the c nodes near 0.3 V while vref is still within 0.4 V of VDD. The switch's n-well is
* on vcg, which runs above VDDL in operation at the slow corner. On VDD its gate would see 3.6 V in
* IDLE.
XWP w vss vddl vddl sg13_lv_pmos w=0.3u l=70u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWN w it vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XVP wb w vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XVN wb w vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPP vcg wb vddl vcg sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Fold mirror, 1 to 2 in 16u x 6u units, so M1 still gets n*I_t. Every unit has its own instance for
* mismatch. The supply is the regulated vf (port vdd). The unit's V_SG spans 0.62 V at 0.5 uA at fast
* to 1.18 V at 7.5 uA at slow: lower would push vref above the Z_m pair's reach at code 1, higher
* would take y below M3's drain at full scale.
XPD vref vref vdd vdd sg13_hv_pmos w=16u l=6u ng=2 as=4.24p ad=3.04p ps=25.1u pd=16.6u
XPO1 y vref vdd vdd sg13_hv_pmos w=16u l=6u ng=2 as=4.24p ad=3.04p ps=25.1u pd=16.6u
XPO2 y vref vdd vdd sg13_hv_pmos w=16u l=6u ng=2 as=4.24p ad=3.04p ps=25.1u pd=16.6u

.ends ndac_array
