* m-DAC unit array

.subckt mdac_array g x d2 ms0 ms1 ms2 vddl vss vss_m1 vss_m2

* Every unit is drawn as two halves of 40u x 2u, eight fingers of 5 um, each switched in its own
* source, so that M1 and every bit share the array's centroid. Each half is its own instance,
* since mismatch is drawn per instance.

* mirror input M1, 15 uA at full scale; W/L 40 keeps it saturated at 0.29 V at 85 C, L = 2 um for
* matching and r_o. Its always-on switches return on vss_m1, apart from M2's vss_m2, so that a
* bench can read M1's current in its own branch.
XM1A x g s1a vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS1A s1a vddl vss_m1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1B x g s1b vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS1B s1b vddl vss_m1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M2 bit 0: 1 unit switched by ms0
XM2_1A d2 g s2_1a vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_1A s2_1a ms0 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_1B d2 g s2_1b vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_1B s2_1b ms0 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M2 bit 1: 2 units switched by ms1
XM2_2A d2 g s2_2a vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_2A s2_2a ms1 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_2B d2 g s2_2b vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_2B s2_2b ms1 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_3A d2 g s2_3a vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_3A s2_3a ms1 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_3B d2 g s2_3b vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_3B s2_3b ms1 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M2 bit 2: 4 units switched by ms2
XM2_4A d2 g s2_4a vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_4A s2_4a ms2 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_4B d2 g s2_4b vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_4B s2_4b ms2 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_5A d2 g s2_5a vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_5A s2_5a ms2 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_5B d2 g s2_5b vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_5B s2_5b ms2 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_6A d2 g s2_6a vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_6A s2_6a ms2 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_6B d2 g s2_6b vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_6B s2_6b ms2 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_7A d2 g s2_7a vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_7A s2_7a ms2 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_7B d2 g s2_7b vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XS2_7B s2_7b ms2 vss_m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dummy halves at the ends of the unit rows, drains on x and d2 for equal edge loading
XMD1 x vss vss vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
XMD2 d2 vss vss vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
* rest of the dummy ring as drawn, every terminal on vss: a row of ten above and below and the
* two other row ends
XMD vss vss vss vss sg13_hv_nmos w=40u l=2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u m=22

.ends mdac_array
