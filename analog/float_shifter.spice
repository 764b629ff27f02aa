* Floating-domain gate shifter

* Shifter into a domain between a top rail and ref = vgl. out is pulled down
* while in is high and stops about one threshold above ref.
.subckt float_shifter out outb in inb top ref vgh vss

* Latch. The top rail can be an electrode behind 10 kOhm, and the current of
* a flip comes from it, so PA is kept weak for a short fight; it still
* recharges a switch gate in about 20 ns.
XPA out outb top top sg13_hv_pmos w=1u l=0.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PB loads only outb
XPB outb out top top sg13_hv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clamps with wells at their sources, so no body effect lifts the on level
XCA ba ref out out sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCB bb ref outb outb sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascodes at vgh keep the top rail off the pull-downs
XNA ba vgh aa vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNB bb vgh ab vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-downs, the out side several times stronger than PA
XDA aa in vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XDB ab inb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
Cw_ba ba vss 5f
Cw_bb bb vss 5f
.ends float_shifter
