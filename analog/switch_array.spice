* H-bridge switch array

.subckt switch_array sink stim ret hs1 hs2 ls1 ls2 sd dump ib_rail vgh vdd vddl vss

* gate rails
Xrails vgh vgl ib_rail vdd vss gate_rails

* shifters from VDDL
Xsh1 hs1 p1 q1 vgh vddl vss level_shifter
Xsh2 hs2 p2 q2 vgh vddl vss level_shifter
Xssd sd ps qs vgh vddl vss level_shifter
Xsl1 ls1 o1 ob1 vgh vddl vss level_shifter
Xsl2 ls2 o2 ob2 vgh vddl vss level_shifter
Xsdu dump od obd vgh vddl vss level_shifter

* high-side halves in the VDD domain
Xfa1 ga1 ga1b p1 q1 vdd vgl vgh vss float_shifter
Xfa2 ga2 ga2b p2 q2 vdd vgl vgh vss float_shifter
* high-side and short halves in the electrode domains
Xfb1 gb1 gb1b p1 q1 stim vgl vgh vss float_shifter
Xfb2 gb2 gb2b p2 q2 ret vgl vgh vss float_shifter
Xfs1 s1 s1b ps qs stim vgl vgh vss float_shifter
Xfs2 s2 s2b ps qs ret vgl vgh vss float_shifter

* switches
Xhb sink stim ret ga1 gb1 ga2 gb2 s1 s2 o1 o2 od vgh vgl vdd vss hbridge
.ends switch_array
