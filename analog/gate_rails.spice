* H-bridge gate rails

.subckt gate_rails vgh vgl vbd ib_rail vdd vss

* Rail bias diode, 1 uA sunk by the bias block, always on. The mirror devices are long and large,
* because the shunts below move 5 to 8 mV per 1 % of their current, and the first cut's small copies
* gave vgh a 22 mV sigma.
XPR ib_rail ib_rail vdd vdd sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mirror gate held to VDD against the kicks from vgh and vgl
XCR ib_rail vdd cap_cmim w=25u l=25u
* 2.5 uA copy for vgh, the rail's only source of current: 2 uA for the shunt, 0.5 uA for vbd
XPH vgh ib_rail vdd vdd sg13_hv_pmos w=10u l=16u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
* 1 uA copy for the vgl sink
XPN nb ib_rail vdd vdd sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vgh shunt, an NMOS diode under a PMOS diode, 1 uA per finger. At that
* current both 1u/10u fingers sit near their zero-TC points, so vgh spans 2.44
* to 2.75 V over the corners, 0 to 85 C and both supply ends. The single long
* diode of the first cut rose 0.3 V from 0 to 85 C at slow and reached 3.02 V.
XNH hm hm vss vss sg13_hv_nmos w=2u l=10u ng=2 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XPHS hm hm vgh vgh sg13_hv_pmos w=2u l=10u ng=2 as=0.53p ad=0.38p ps=5.12u pd=3.52u
* vgh reservoir, a low-side turn-on costs it under 0.1 V
XCH vgh vss cap_cmim w=120u l=120u

* vgl sink mirror, 1 uA
XNB nb nb vss vss sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNL vgl nb vss vss sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* V_stack, two 2u/5u PMOS diodes near their zero-TC point at 1 uA, each in
* its own well. It spans 2.0 to 2.3 V, so a domain from vgl to an electrode
* lifted by 0.55 V stays under 3 V.
XPS1 sm sm vdd vdd sg13_hv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPS2 vgl vgl sm sm sg13_hv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Turn-on delay bias of the level shifters, 0.5 uA from vgh through a copy of their limiter.
* Biased from I_ref, the delay no longer follows the limiter's own V_GS, which at fast and 0 C
* let a high side turn on while the other was still turning off.
XND vbd nb vss vss sg13_hv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPD vbd vbd vgh vgh sg13_hv_pmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* vgl reservoir for the low-side turn-off charge
XCL vgl vss cap_cmim w=80u l=80u

* wire estimates
Cw_vgh vgh vss 50f
Cw_vgl vgl vss 50f
.ends gate_rails
