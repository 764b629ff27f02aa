* H-bridge gate rails

.subckt gate_rails vgh vgl ib_rail vdd vss

* rail bias diode, 1 uA sunk by the bias block
XPR ib_rail ib_rail vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror gate held to VDD against the kicks from vgh and vgl
XCR ib_rail vdd cap_cmim w=25u l=25u
* 2 uA copy for vgh, the rail's only source of current
XPH vgh ib_rail vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 uA copy for the vgl sink
XPN nb ib_rail vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vgh shunt, two 0.3/60 in parallel. At 1 uA each this long device sits near
* its zero-TC point (2.7 V); below that VDD limits vgh through the copy.
XNH vgh vgh vss vss sg13_hv_nmos w=0.6u l=60u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
* vgh reservoir, a low-side turn-on costs it under 0.1 V
XCH vgh vss cap_cmim w=120u l=120u

* vgl sink mirror, 1 uA
XNB nb nb vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNL vgl nb vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* V_stack diode near its zero-TC point, 2.2 V at 1 uA. It stays below
* 2.35 V, so a domain from vgl to an electrode lifted by 0.525 V is under 3 V.
XPS vgl vgl vdd vdd sg13_hv_pmos w=0.45u l=16u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* vgl reservoir for the low-side turn-off charge
XCL vgl vss cap_cmim w=80u l=80u

* wire estimates
Cw_vgh vgh vss 50f
Cw_vgl vgl vss 50f
.ends gate_rails
