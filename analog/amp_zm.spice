* Error-current amplifier Z_m

.subckt amp_zm y yc vref g ib_zm en vdd vddl vss

* bias input, 1 uA from ib_zm
XPB ib_zm ib_zm vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail feed 1 uA; the follower sinks 6 uA, which keeps its pole clear of the crossover with M1 and
* M2 on g
XPT nt ib_zm vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT nt nt vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNTO tail nt vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNFO g nt vss vss sg13_hv_nmos w=12u l=4u ng=6 as=2.88p ad=2.28p ps=18.9u pd=14.3u

* input pair, y on the diode side so o rises when y is above vref
XN1 nd y tail vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 o vref tail vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1 nd nd vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2 o nd vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output follower drives the gates of M1 and M2
XF fd o g vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Follower supply, on only while ib_zm carries bias. With en low o is not held firmly, and the
* follower would otherwise drive tens of uA into XNOFF.
XFS fd ib_zm vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Miller compensation across the g-to-y stage, nulling resistor for the zero. 56 um sides, about
* 4.7 pF: with the gate rails' new levels vf is lowest at fast, 85 C, where 48 um sides left
* the loop 54 degrees at m = 7, n = 1; a longer resistor instead raised a second crossing near
* 5 MHz at n = 15.
XCC ocz yc cap_cmim w=56u l=56u
XRZ o ocz vss rhigh w=0.5u l=12u
* y to ground, so the g-to-y stage has no gain left at the follower's peaking near 30 MHz
XCY yc vss cap_cmim w=45u l=45u

* Hold g low and pull o down while en is low, so g starts from 0 V when en rises. The pull-down
* on o is a long device: y and vref sit near 2 V, so the unbiased pair passes whatever it sinks
* from the load, here 0.1 to 1 uA, and o rests near 1.4 V instead of near the supply.
XNOFF g en_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOFF o en_n vss vss sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIP en_n en vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
Cw_o o vss 5f

.ends amp_zm
