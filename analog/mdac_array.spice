* m-DAC unit array

.subckt mdac_array g x d2 ms0 ms1 ms2 vddl vss

* mirror input M1, 15 uA at full scale; W/L 40 keeps it saturated at 0.29 V at 85 C, L = 2 um for matching and r_o
XM1 x g s1 vss sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
* always-on source switch, same size as each M2 unit's
XS1 s1 vddl vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* M2 bit 0: 1 unit, each switched in its own source by ms0
XM2_1 d2 g s2_1 vss sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XS2_1 s2_1 ms0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* M2 bit 1: 2 units, each switched in its own source by ms1
XM2_2 d2 g s2_2 vss sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XS2_2 s2_2 ms1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM2_3 d2 g s2_3 vss sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XS2_3 s2_3 ms1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* M2 bit 2: 4 units, each switched in its own source by ms2
XM2_4 d2 g s2_4 vss sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XS2_4 s2_4 ms2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM2_5 d2 g s2_5 vss sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XS2_5 s2_5 ms2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM2_6 d2 g s2_6 vss sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XS2_6 s2_6 ms2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM2_7 d2 g s2_7 vss sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XS2_7 s2_7 ms2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* dummies at the array ends, drains on x and d2 for equal edge loading
XMD1 x vss vss vss sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XMD2 d2 vss vss vss sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
* rest of the dummy ring as drawn, every terminal on vss: a row of six above and below and the
* two other row ends
XMD vss vss vss vss sg13_hv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u m=14

.ends mdac_array
