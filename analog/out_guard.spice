* Output guard and keeper

.subckt out_guard d2 sink phase ib_out vdd vddl vss

* bias input, 1 uA from ib_out
XPB ib_out ib_out vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vcas stack feed, 0.5 uA
XPC vcas ib_out vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper feed, 0.5 uA
XPK nk ib_out vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vcas stack, two wide NMOS diodes; tracks Mc's V_GS so d2 clamps near 0.9 V, low enough for y to
* keep M3 saturated at slow with the regulated supply
XNC1 vcas vcas nc vss sg13_hv_nmos w=8u l=2u ng=2 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XNC2 nc nc vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.12p ad=1.52p ps=14.1u pd=9.52u
* vcas decoupling against sink steps coupled through Mc's C_gd
XCV vcas vss cap_cmim w=10u l=10u

* guard Mc, W/L 160 so it drops under 10 mV at 105 uA in triode
XMC sink vcas d2 vss sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* keeper mirror, 0.5 uA from d2 while phase is low
XNK nk nk vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNKO d2 nk nks vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSK nks phase_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase inverter on VDDL
XIP phase_n phase vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN phase_n phase vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
Cw_vcas vcas vss 10f
Cw_sink sink vss 30f

.ends out_guard
