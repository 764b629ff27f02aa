* Amplifier A_v

.subckt amp_av x d2 vg3 ib_av vdd vss

* bias input, 1 uA from ib_av
XPB ib_av ib_av vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* follower sources, 1 uA each
XPFX xs ib_av vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPFD ds ib_av vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail feed, 1 uA
XPT nt ib_av vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* level shifters: PMOS followers lift x and d2 by about 1 V into the pair's input range
* bodies on their sources, so both shifts match without body effect
XFX vss x xs xs sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XFD vss d2 ds ds sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail, 1 uA
XNT nt nt vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNTO tail nt vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair in weak inversion, ds on the diode side so vg3 rises when x falls below d2
XN1 nd ds tail vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XN2 vg3 xs tail vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* mirror load
XP1 nd nd vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2 vg3 nd vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dominant pole on vg3
XCC vg3 vss cap_cmim w=20u l=20u

.ends amp_av
