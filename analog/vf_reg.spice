* Current-path supply regulator

.subckt vf_reg vf vs ib_vq ib_tail vdd vss

* The pass device mirrors the diode side of the pair 50 to 1, so vf has one dominant pole (its own
* capacitance) and needs no compensation. vf sits 0.1 V below vgh at full load and up to 0.15 V above
* it at the 1 uA bleed, so it stays under 3.0 V at 3.6 V and near 2.6 V at 3.0 V.

* Reference vq, a copy of the vgh shunt (an NMOS diode under a PMOS diode, 1 uA) that carries
* no switching load. Referred to vgh itself, vf followed its dips at every low-side turn-on, and
* their slow recovery moved the stimulus current by 0.2 % within a phase.
XPQ ib_vq ib_vq vdd vdd sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPQC vq ib_vq vdd vdd sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNQ hq hq vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPQS hq hq vq vq sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCQ vq vss cap_cmim w=20u l=20u

* pair, 1 uA tail from ib_tail; the vf side is four times wider, which lowers vf by about 50 mV
XNA ga vq ib_tail vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNB vdd vs ib_tail vss sg13_hv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* pass mirror, 50 to 1, up to 50 uA
XD ga ga vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP vf ga vdd vdd sg13_hv_pmos w=50u l=1u ng=10 as=11p ad=9.5p ps=62u pd=52u

* vf reservoir. Block 1 bleeds 1 uA from vf, which keeps the pair out of its rail while the channel
* is idle.
XCF vf vss cap_cmim w=120u l=120u

.ends vf_reg
