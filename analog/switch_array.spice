* H-bridge switch array

.subckt switch_array sink stim ret hs1 hs2 ls1 ls2 sd dump ib_rail vgh vdd vddl vss

* gate rails
Xrails vgh vgl vbd ib_rail vdd vss gate_rails

* shifters from VDDL
Xsh1 hs1 p1 q1 vgh vbd vddl vss level_shifter
Xsh2 hs2 p2 q2 vgh vbd vddl vss level_shifter
Xssd sd ps qs vgh vbd vddl vss level_shifter
Xsl1 ls1 o1 ob1 vgh vbd vddl vss level_shifter
Xsl2 ls2 o2 ob2 vgh vbd vddl vss level_shifter
Xsdu dump od obd vgh vbd vddl vss level_shifter

* high-side halves in the VDD domain
Xfa1 ga1 ga1b p1 q1 vdd vgl vgh vss float_shifter
Xfa2 ga2 ga2b p2 q2 vdd vgl vgh vss float_shifter
* high-side and short halves in the electrode domains
Xfb1 gb1 gb1b p1 q1 stim vgl vgh vss float_shifter
Xfb2 gb2 gb2b p2 q2 ret vgl vgh vss float_shifter
Xfs1 s1 s1b ps qs stim vgl vgh vss float_shifter
Xfs2 s2 s2b ps qs ret vgl vgh vss float_shifter

* Low-side commands from the fast ob, so a low-side gate starts its slow rise
* a few ns after the edge, while the high side on its electrode still holds it.
XL1P l1 ob1 vgh vgh sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL1N l1 ob1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2P l2 ob2 vgh vgh sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2N l2 ob2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switches
Xhb sink stim ret ga1 gb1 ga2 gb2 s1 s2 l1 l2 od vgh vgl vdd vss hbridge
.ends switch_array
