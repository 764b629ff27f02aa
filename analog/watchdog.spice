* Clock watchdog

.subckt watchdog iref tick busy rst_n fault vddl vss

* Every current is a copy of P_ref taken from its gate, which en never gates, in 0.3u x 16u units
* of 10 nA like P_ref's own. The copies sit here rather than in the I_ref mirror, so I_r and I_c
* match side by side, and T_trip = R * C_t * I_r / I_c follows only their ratio.

* Feed the copies' gates through 100 kOhm, which with their 8 pF of gate keeps the comparators'
* edges off iref. Without it a trip stopped the transient at fast, 0 C and 1.08 V (timestep too
* small on iref).
XRB iref bias vss rppd w=0.5u l=195u

* Two timing capacitors take turns: C_a charges while tick is low and C_b while it is high, and
* each is held empty in the other half. A tick edge so starts a ramp from zero without a one-shot,
* and the discharge has a whole clock. A one-shot with its delay and XOR cost the channel benches
* about 180 extra time steps a clock, this about 120.

* I_c for each capacitor, 20 units (0.2 uA); 96 um2 keeps I_r / I_c within about 2 % at 3 sigma
XPCA cta bias vddl vddl sg13_lv_pmos w=6u l=16u ng=20 as=1.25p ad=1.14p ps=15u pd=13.6u
XPCB ctb bias vddl vddl sg13_lv_pmos w=6u l=16u ng=20 as=1.25p ad=1.14p ps=15u pd=13.6u
* I_r, 50 units (0.5 uA), sets V_th on R near 0.3 V, inside the pairs' input range at 1.08 V
XPR vth bias vddl vddl sg13_lv_pmos w=15u l=16u ng=50 as=2.94p ad=2.85p ps=35.2u pd=34u

* R, 6 x 192 um of rppd at 0.5 um, about 590 kOhm
XR1 vth r1 vss rppd w=0.5u l=192u
XR2 r1 r2 vss rppd w=0.5u l=192u
XR3 r2 r3 vss rppd w=0.5u l=192u
XR4 r3 r4 vss rppd w=0.5u l=192u
XR5 r4 r5 vss rppd w=0.5u l=192u
XR6 r5 vss vss rppd w=0.5u l=192u

* C_a and C_b, 0.86 pF of MIM each, about 1.4 us to V_th
XCA cta vss cap_cmim w=23.9u l=23.9u
XCB ctb vss cap_cmim w=23.9u l=23.9u

* invert tick
XTA tn tick vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XTB tn tick vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Hold switches. At 1 um the held capacitor keeps under 1 mV of I_c * R_on and is empty within
* 20 ns at 1.08 V; the hold for busy low has no timing and is minimum.
XSA cta tick vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB ctb tn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHA cta busy_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHB ctb busy_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* comparator A: tail of 30 units (0.3 uA), pair of 8 um2 each for a 1 mV offset sigma
XTLA taila bias vddl vddl sg13_lv_pmos w=9u l=16u ng=30 as=1.82p ad=1.71p ps=21.8u pd=20.4u
XP1A o1a cta taila vddl sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XP2A o2a vth taila vddl sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* mirror load, long for matching
XN1A o1a o1a vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2A o2a o1a vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* second stage, trip_a_n falls once V(C_a) passes V_th; its load is 5 units (50 nA)
XN3A trip_a_n o2a vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPLA trip_a_n bias vddl vddl sg13_lv_pmos w=1.5u l=16u ng=5 as=0.4p ad=0.3p ps=4.5u pd=3.4u

* comparator B, the same on C_b
XTLB tailb bias vddl vddl sg13_lv_pmos w=9u l=16u ng=30 as=1.82p ad=1.71p ps=21.8u pd=20.4u
XP1B o1b ctb tailb vddl sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XP2B o2b vth tailb vddl sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XN1B o1b o1b vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2B o2b o1b vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3B trip_b_n o2b vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPLB trip_b_n bias vddl vddl sg13_lv_pmos w=1.5u l=16u ng=5 as=0.4p ad=0.3p ps=4.5u pd=3.4u

* trip = NAND(trip_a_n, trip_b_n), then trip_n
XQA trip trip_a_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQB trip trip_b_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQC trip trip_a_n xq vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQD xq trip_b_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQE trip_n trip vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQF trip_n trip vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* invert busy and rst_n
XBA busy_n busy vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XBB busy_n busy vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRA clear rst_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRC clear rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* set = NOR(trip_n, busy_n), a trip while busy is high
XNA na trip_n vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNB set busy_n na vddl sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNC set trip_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND set busy_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Fault latch of two NOR gates. Clear wins over set, so the latch comes up cleared while rst_n is
* low at power-up. The feedback devices are 2 um long and each node carries 0.2 pF, so the latch
* holds its state against a Newton step of the transient. With minimum devices the steps at a
* comparator's crossing flipped it with set low (tt and fast, block bench).
XLA la clear vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLB q qn la vddl sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLC q clear vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLD q qn vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLE lb set vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XLF qn q lb vddl sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLG qn set vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLH qn q vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCQ q vss cap_cmim w=12u l=12u
XCQN qn vss cap_cmim w=12u l=12u

* output driver for the pin and the sequencer
XOA fn q vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XOB fn q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOC fault fn vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOD fault fn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
Cw_cta cta vss 10f
Cw_ctb ctb vss 10f
Cw_vth vth vss 10f
Cw_fault fault vss 20f
.ends watchdog
