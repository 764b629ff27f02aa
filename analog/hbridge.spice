* H-bridge switches

.subckt hbridge sink stim ret ga1 gb1 ga2 gb2 s1 s2 l1 l2 od vgh vgl vdd vss

* High sides, two PMOS in series. The VDD half sits in a VDD well, the
* electrode half in a well tied to its electrode, so neither well needs a
* switch when the double layer lifts the electrode above VDD.
* 105 uA at under 20 mV for the pair with |V_GS| 1.7 V
XPA1 m1 ga1 vdd vdd sg13_hv_pmos w=100u l=0.4u ng=10 as=22p ad=19p ps=124u pd=104u
XPB1 stim gb1 m1 stim sg13_hv_pmos w=100u l=0.4u ng=10 as=22p ad=19p ps=124u pd=104u
XPA2 m2 ga2 vdd vdd sg13_hv_pmos w=100u l=0.4u ng=10 as=22p ad=19p ps=124u pd=104u
XPB2 ret gb2 m2 ret sg13_hv_pmos w=100u l=0.4u ng=10 as=22p ad=19p ps=124u pd=104u

* electrode short, back to back, each half in its electrode's well
* a few hundred ohm keeps the DIS lift small
XSD1 stim s1 msd stim sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XSD2 ret s2 msd ret sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* low sides, about 10 mV at 105 uA with the source near 1.4 V at slow
XLS1 stim gl1 sink vss sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
XLS2 ret gl2 sink vss sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
* dump holds sink near vgh - V_T between phases
XDU vdd gdu sink vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* Low-side drivers. The first stage is current-starved and the MIM capacitor
* adds Miller feedback, so a low-side gate rises in about 150 ns and falls in
* about 200 ns. A faster edge couples enough charge through C_gd of the
* switch to lift a floating electrode by 0.1 V at 10 kOhm. The short switches
* sit at n1 and n2, so the fast l edges do not couple into them. The pull-down
* to vgl is narrow because it conducts through each slow edge, and what it
* draws from vgh lifts vgl and with it the on high sides' gates.
XG1A n1 l1 nu1 vgh sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG1U nu1 vss vgh vgh sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG1B n1 l1 nd1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG1D nd1 vgh vss vss sg13_hv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG1C gl1 n1 cap_cmim w=8u l=8u
XG1P gl1 n1 vgh vgh sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XG1N gl1 n1 vgl vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XG2A n2 l2 nu2 vgh sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2U nu2 vss vgh vgh sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2B n2 l2 nd2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2D nd2 vgh vss vss sg13_hv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2C gl2 n2 cap_cmim w=8u l=8u
XG2P gl2 n2 vgh vgh sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XG2N gl2 n2 vgl vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dump driver from the late o, a few ns into the dump gate
XGDA nd od vgh vgh sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGDB nd od vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGDP gdu nd vgh vgh sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGDN gdu nd vgl vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
Cw_ga1 ga1 vss 20f
Cw_gb1 gb1 vss 20f
Cw_ga2 ga2 vss 20f
Cw_gb2 gb2 vss 20f
Cw_s1 s1 vss 20f
Cw_s2 s2 vss 20f
Cw_gl1 gl1 vss 20f
Cw_gl2 gl2 vss 20f
Cw_sink sink vss 30f
.ends hbridge
