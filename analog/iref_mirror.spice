* I_ref input mirror

.subckt iref_mirror iref t0 t1 t2 t3 t4 en it ib_av ib_zm ib_out ib_rail ib_reg ib_bleed ib_vq vdd vddl vss

* Every P_ref and P_trim finger is one 0.3u x 16u unit (10 nA). The area gives 0.25 % sigma on
* I_t / I_ref, and the iref pin sits at 0.6 to 1.0 V over the corners.

* reference diode P_ref, 100 units
XPR iref iref vddl vddl sg13_lv_pmos w=30u l=16u ng=100 as=5.79p ad=5.7p ps=69.2u pd=68u

* Each group of P_trim is steered in its drain, to it while on and to ground while off, so it stays
* saturated and keeps drawing its current from VDDL in both states. Stopping it instead swings its
* channel charge onto iref at every en edge, which moved every copy of P_ref by over 30 % for
* about a microsecond.

* fixed part, 84 units, to it while en is high
XPF df iref vddl vddl sg13_lv_pmos w=25.2u l=16u ng=84 as=4.88p ad=4.79p ps=58.3u pd=57.1u
XSF it en_n df vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDF df en_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim bit 0, 1 unit
XPT0 d0 iref vddl vddl sg13_lv_pmos w=0.3u l=16u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XST0 it g0 d0 vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDT0 d0 g0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim bit 1, 2 units
XPT1 d1 iref vddl vddl sg13_lv_pmos w=0.6u l=16u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XST1 it g1 d1 vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDT1 d1 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim bit 2, 4 units
XPT2 d2 iref vddl vddl sg13_lv_pmos w=1.2u l=16u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XST2 it g2 d2 vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDT2 d2 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim bit 3, 8 units
XPT3 d3 iref vddl vddl sg13_lv_pmos w=2.4u l=16u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XST3 it g3 d3 vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDT3 d3 g3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim bit 4, 16 units
XPT4 d4 iref vddl vddl sg13_lv_pmos w=4.8u l=16u ng=16 as=1p ad=0.912p ps=12.1u pd=10.9u
XST4 it g4 d4 vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDT4 d4 g4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Pull it to ground while en is low, so the n-DAC stops at once instead of decaying on its own
* gate charge. The n-DAC reads it near ground as its idle state.
XPL it en_n vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dummy units at both ends of the array
XPD1 vddl vddl vddl vddl sg13_lv_pmos w=0.3u l=16u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD2 vddl vddl vddl vddl sg13_lv_pmos w=0.3u l=16u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* invert en
XIP en_n en vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIN en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive the steering switches, g = NAND(en, t)
XG0P g0 en vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG0Q g0 t0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG0N g0 t0 m0 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XG0M m0 en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

XG1P g1 en vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG1Q g1 t1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG1N g1 t1 m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XG1M m1 en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

XG2P g2 en vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2Q g2 t2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2N g2 t2 m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XG2M m2 en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

XG3P g3 en vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG3Q g3 t3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG3N g3 t3 m3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XG3M m3 en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

XG4P g4 en vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG4Q g4 t4 vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG4N g4 t4 m4 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XG4M m4 en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* The three gated copies and ib_rail have separate references, so en edges never reach the gate
* rails. Every copy has a source switch sized with its current, like the diode's own. Small copies
* (2u x 8u) keep the charge that they draw from nb at turn-on low. The HV cascodes have their gates
* at VDDL, so the LV drains stay below VDDL whatever the receiving port does, and their 8u x 1u
* keeps those drains above 0.3 V at the slow corner.

* reference for the gated copies, 50 P_ref units (0.5 uA) into a two-finger diode
XPC nb iref vddl vddl sg13_lv_pmos w=15u l=16u ng=50 as=2.94p ad=2.85p ps=35.2u pd=34u
XNB nb nb sb vss sg13_lv_nmos w=1u l=8u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XSB sb vddl vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ib_av copy, two diode widths (1 uA), on while en is high
XNA da nb sa vss sg13_lv_nmos w=2u l=8u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XSA sa en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCA ib_av vddl da vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* ib_zm copy, on while en is high
XNZ dz nb sz vss sg13_lv_nmos w=2u l=8u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XSZ sz en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCZ ib_zm vddl dz vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* ib_out copy, on while en is high
XNO do nb so vss sg13_lv_nmos w=2u l=8u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XSO so en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCO ib_out vddl do vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* reference for ib_rail, 25 P_ref units (0.25 uA), and its copy of four diode widths, always on
XPCR nr iref vddl vddl sg13_lv_pmos w=7.5u l=16u ng=25 as=1.47p ad=1.47p ps=17.6u pd=17.6u
XNBR nr nr sbr vss sg13_lv_nmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSBR sbr vddl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNG dg nr sg vss sg13_lv_nmos w=4u l=32u ng=4 as=1.06p ad=0.76p ps=8.1u pd=5.5u
XSG sg vddl vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCG ib_rail vddl dg vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* supply regulator tail and its bleed from vf, 1 uA each, always on
XNQ dq nr sq vss sg13_lv_nmos w=4u l=32u ng=4 as=1.06p ad=0.76p ps=8.1u pd=5.5u
XSQ sq vddl vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCQ ib_reg vddl dq vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XNL dl nr sl vss sg13_lv_nmos w=4u l=32u ng=4 as=1.06p ad=0.76p ps=8.1u pd=5.5u
XSL sl vddl vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCL ib_bleed vddl dl vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* supply regulator reference stack, 1 uA, always on
XNV dv nr sv vss sg13_lv_nmos w=4u l=32u ng=4 as=1.06p ad=0.76p ps=8.1u pd=5.5u
XSV sv vddl vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCV ib_vq vddl dv vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* wire estimates
Cw_iref iref vss 30f
Cw_it it vss 20f
Cw_nb nb vss 10f
Cw_nr nr vss 5f
Cw_en en vss 10f

.ends iref_mirror
