Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and the
plan, and who worked concrete cases by hand. A second review read the plan against three more cases,
and the changes made for those cases were reviewed again, before design work on them, by a reviewer
who had only the specification and the changed plan. That reviewer checked the running-charge
arithmetic with small numerical models and ran no circuit simulation.

The first cut of the H-bridge then departed from the reviewed gate levels: the switched n-wells and
floating references gave way to series high sides. That change was reviewed the same way, but after
the block's first cut had been built, not before. Its findings are the last table, each with the
simulation that answers it. The figures in the failing cases are hand estimates unless the last
column names a run.

Every fix below is in the design. The last column names the row of ``signoff/junstim.toml`` or the
bench that covers the case. Where that row is not met yet, it stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The full-scale current ran through ARM, IP and the first DIS clock and was dumped to VDD. At
       typical and full scale the rails then carry about 150 uA with nothing delivered, 68 uA
       averaged from ARM to DIS, against the 60 uA limit.
     - serious
     - M2's source switches take ``mcode AND phase`` (``msw``), so M2 conducts only in CATH and
       ANOD. M1 keeps both loops closed between phases, a 1 uA keeper holds d2 near its in-phase
       value, and DUMP carries no stimulus current.
     - ``supply_current`` (pulse.supply_ua, the largest 1 us mean from ARM to the end of DIS);
       ``hold_in_phase`` and ``net_charge`` for the cost of switching M2 in.
   * - 2
     - The stability bench's operating point had the 10 nF open, so nothing carried the current.
       Sink, d2 and x fell to 0 V, g and vg3 railed, and the margins described railed amplifiers.
     - serious
     - The stb deck shunts the 10 nF with 1 H in series with a source at the double-layer
       voltage, and prints margins only when its operating-point check holds.
     - ``phase_margin_av``, ``phase_margin_zm``; the control row ``stb_control`` runs the plain
       10 nF and must fail the check.
   * - 3
     - At 3.6 V the on high-side gates at 0 V, the off low-side gates with drains at VDD and the
       cross-coupled shifters saw 3.6 V, above the 3.0 V the HV model cards allow.
     - serious
     - Gate swings limited to 3.0 V per device pair (superseded by the gate levels of case 9 and
       cases 10 to 12).
     - ``pulse_hv_vmax`` at every corner.
   * - 4
     - In the second phase the sink-side electrode rises up to 0.525 V above VDD. With the off
       high-side gate at VDD, HS and SD leak 0.15 to 0.9 uA. The 8-bit widths allowed 255 us at
       full scale.
     - serious
     - Off gates of HS1, HS2 and SD come from their switched wells. A start is refused when one
       phase would exceed 5250 (5.25 nC). DIS keeps the last phase's high-side pattern.
     - ``excursion_off_leak``, ``excursion_v_peak``, ``excursion_net_charge`` at 1 kOhm + 10 nF;
       the logic bench accepts 5250 and refuses the next reachable charge above it.
   * - 5
     - The bridge swapped while LS2 already carried the current, pulling both electrodes towards
       -0.5 V within the 5 ns gap, and the two phases began on different switch edges.
     - serious
     - The bridge changes only while ``phase`` is low, half a clock from any phase edge, and the
       ``phase`` edges alone start and end both phases.
     - ``pulse_v_min``; the logic bench's edge-by-edge switch table.
   * - 6
     - The untrimmed 3-sigma row cannot be judged from one run.
     - minor
     - None in the design. The row is judged over 30 fixed-seed samples at the slow corner.
     - ``full_scale_untrimmed_3sigma``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - The start rule bounded each phase alone. At 3.6 V, 10 kOhm + 10 nF, code 105 and widths
       50/1/1 with start repeated from IDLE, every pulse leaves 5.1 nC, and by the fourth pulse
       the return electrode reaches about 5.6 V when the bridge reverses.
     - serious
     - The sequencer keeps a signed running charge of the double layer, credits only the decay
       that the slowest load guarantees while SD is on, and refuses a start that would take it
       beyond 5250 after either phase.
     - The logic bench's running-charge case (``logic_bench``).
   * - 8
     - Every bias stopped with ``en`` low, yet SD and the high sides must be driven in DIS and
       IDLE, and no figure showed that the electrodes discharge.
     - serious
     - ``en`` stops only the copies that feed the current path. P_ref and the 1 uA copy for the
       gate rails (``ib_rail``) run whenever I_ref is present.
     - ``discharge_tau`` (discharge bench, both polarities); the block 1 bench prints ib_rail with
       ``en`` low.
   * - 9
     - In IDLE at 3.6 V the off low-side gates at 0 V face electrodes at 3.6 V, and at 3.0 V the
       high-side shifter of the second phase spans 3.525 V.
     - serious
     - Off low-side and DUMP gates sit at vgl = VDD - V_stack. Each PMOS switch gate swings
       within its own well's domain (see the last table for the high sides as built).
     - ``pulse_hv_vmax``, ``discharge_hv_vmax``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Cathodic-first at 3.6 V and VDDL 1.08 V: after the swap ret is at 4.125 V, and a
       high-side shifter cascode with its gate at VDDL sees 3.045 V from drain to gate.
     - serious
     - Planned: two cascodes per branch. As built: the floating shifters' cascodes have their
       gates at vgh (about 2.7 V), so a 4.125 V top rail leaves them 1.4 V from drain to gate.
     - ``pulse_hv_vmax``.
   * - 11
     - Bias sinks hanging from a switched top rail draw their current through the electrode while
       it is above VDD: 0.4 uA for 40 us is 16 pC, 0.31 % at 1 kOhm.
     - serious
     - Planned: flying references. As built: no bias hangs from an electrode; the shifters whose
       top rail is an electrode draw only their switching current from it.
     - ``excursion_net_charge`` at 1 kOhm + 10 nF.
   * - 12
     - An inverter of PMOS devices after the clamped shifter stops one more threshold above the
       low rail, leaving the high-side switch with about 0.9 V of gate drive.
     - serious
     - The shifter outputs drive the switch gates directly. The switch's on level is one PMOS
       threshold above vgl.
     - ``discharge_tau``; the block 5 bench's on-drive figure.
   * - 13
     - A decay credit rounded up removes 1 pC a clock below 256 pC, faster than the load can.
       Pumped small pulses followed by a full phase reach 0.540 V on 10 nF.
     - minor
     - Q carries 8 fractional bits and the credit rounds down.
     - The logic bench's running-charge case.
   * - 14
     - A reset at the end of a full CATH clears Q but not the electrode. An immediate start takes
       the double layer to 1.04 V.
     - serious
     - After reset the sequencer refuses every start for 1024 clocks while SD discharges the
       electrode.
     - The logic bench's reset cases.
   * - 15
     - A discharge check run in IDLE has both high sides in parallel with SD, so it does not show
       the DIS path, which has SD alone.
     - minor
     - The discharge bench holds DIS for both polarities.
     - ``discharge_tau``.
   * - 16
     - The anodic-first mirror of case 10 was not worked.
     - minor
     - The same fix applies to both sides.
     - ``excursion_*`` and ``discharge_*`` run both polarities.

Review of the high sides as built
---------------------------------

The switched n-wells of the changed plan followed a lift of the electrode only once it exceeded a
threshold, so a 0.525 V lift was missed and the off high side conducted at the swap (8 to 18 pC in
the block bench). Each high side is now two HV PMOS in series, a VDD half in a VDD well and an
electrode half in a well tied to its electrode, and SD is one half in each electrode's well. Every
PMOS gate is driven from a shifter whose top rail is that device's well and whose low level is one
clamped threshold above vgl.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or answer
     - Covered by
   * - 17
     - At the swap before the second phase, nothing orders the high-side shifters, so the turning-on
       high side may conduct before the other is off. With 0.525 V on the double layer and 500 Ohm
       per high side, 10 to 20 ns of overlap costs 2.6 to 5.25 pC at 1 kOhm.
     - serious
     - None yet. The block bench measured under 0.15 pC moved at the swap. The whole channel at
       1 kOhm decides.
     - ``excursion_net_charge`` at 1 kOhm + 10 nF, both polarities.
   * - 18
     - The vgh shunt, long HV NMOS diodes at 2 uA, runs far above its zero-TC current, so vgh could
       rise towards 3.0 V at 85 C.
     - serious
     - Simulated vgh is 2.69, 2.66 and 2.73 V at tt, slow and fast. At the crossing ss, 85 C, which
       is not a signed-off corner, the block bench gave 3.0 V. That crossing is open.
     - ``pulse_hv_vmax`` and ``discharge_hv_vmax`` at the three corners; the crossing runs before
       the corners close.
   * - 19
     - With the clamp's well at the top rail, body effect raises its threshold to about 1.15 V and
       leaves the high sides about 0.2 V of overdrive at 0 C.
     - serious
     - The clamps' wells are tied to their own sources, so there is no body effect. The block bench
       measured at least 1.71 V of gate drive on the high sides at slow.
     - Block bench ``bridge`` (hs_vsg_min).

Review of the regulated supply and the start-up changes
-------------------------------------------------------

The first cut left three faults that changed the plan: the supply current sat 0.2 uA under its
limit, the loops took up to 13 us to start at code 1, and with ``en`` low the bias copies of A_v,
Z_m and the output guard held about VDD across one HV device. A change note proposed halving the
fold current, a switched supply for the current path (a PMOS header driven from a float shifter),
a precharge of y and vref from vgh while ``en`` is low, and a held-low Z_m output. One reviewer who
had only the specification, the plan and that note worked the cases by hand and with small decks of
single devices and of a reduced y/Z_m loop of its own. Its findings are below. The design then
departed from the note: the current path runs from a regulated supply, ``vf``, that never switches,
and y is tied to vref while ``en`` is low instead of being precharged from vgh. That revision was
not given to a second fresh reviewer; its cases are covered by the runs in the last column.

The reviewer also worked these cases and found no fault: headroom at slow with n = 15 (vref at
1.59 V), the switch leakage into y at 85 C (under 0.1 pA), the mismatch of the 1 to 2 fold (0.19 %
sigma against 0.35 % for the old 1 to 1 fold), the n-DAC with N_ref doubled (0.54 % sigma), and the
coupling of the loops through the supply switch (about 2 %).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or answer
     - Covered by
   * - 20
     - With the follower's drain on the switched supply, its V_DS is vf - g: 3.19 V at fast with
       n = 1, 3.04 V with n = 15, 3.59 V as ``en`` falls and up to 3.62 V during start-up.
     - serious
     - The current path runs from vf, which a mirror-output regulator holds near vgh (2.6 to
       2.9 V) in every state, so no device under vf sees more than vf.
     - ``startup_hv_vmax`` (every code and corner, from ``en`` low through start-up),
       ``pulse_hv_vmax``, ``discharge_hv_vmax``, ``excursion_hv_vmax``.
   * - 21
     - When the header closes, vf steps from its idle level to VDD and vref follows it through the
       fold's gate capacitance, to 3.97 V at fast; y, pumped by P_o while M1 is still off, reaches
       3.58 V. The Z_m pair's V_GB follows both.
     - serious
     - No header: vf is regulated in every state and does not step when ``en`` rises. y and vref
       cannot exceed vf.
     - ``startup_hv_vmax``; stability of the regulator in ``phase_margin_vf``.
   * - 22
     - Nothing holds vf down in IDLE: with the header's leakage alone vf reached 3.59 V at fast in
       the reviewer's deck, so the Z_m pair and the follower saw 3.59 V.
     - serious
     - The regulator runs in every state with a 1 uA bleed, so vf stays at most 0.15 V above vgh.
     - ``startup_hv_vmax`` (its first 300 us are IDLE), ``discharge_hv_vmax``.
   * - 23
     - Start-up at fast with n = 1 settled in 11.1 to 11.6 us in the reviewer's model, against a
       12 us limit: y was precharged 0.6 V below its final level and 1 uA needs 3.3 us to close it.
     - moderate
     - y is tied to vref while ``en`` is low, so it starts at the fold's own level; o and g are held
       at 0 V, so g follows the OTA's slew instead of jumping.
     - ``startup`` at codes 1 and 105 and every corner.
   * - 24
     - The budget of the note left out 4.5 uA that the first cut drew from VDD without a named
       branch, so the estimate was 49.5 uA, not 45 uA.
     - minor
     - None in the design; the figure is measured.
     - ``supply_current`` (pulse bench at tt, also printed at slow and fast).

Review of the power-up order, the charge limit and the model
------------------------------------------------------------

The power-up order, the restated guarantee of the charge limit and the real-number model were
given to one fresh reviewer after they were built, with the specification and the plan. It worked
the cases with a cycle-accurate script of the sequencer's arithmetic and with the sequencer and the
model in Icarus, and read the stored transistor runs; it ran no transistor simulation. It found
these cases sound: the sequencer's register widths, rounding and decay credit; the average-current
bound of 20.5 uA; the bound for loads slower than the credit (10 kOhm with 100 nF and with 1 uF, 1
kOhm with 100 nF); the wait after a reset; the model's signs, compliance law and leakage; power-down
with VDD falling fast; and releasing reset before or after VDD settles.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or answer
     - Covered by
   * - 25
     - Pump one sign with small unbalanced pulses, then switch to full-scale pulses of the other
       sign. A 10 nF load has already lost the booked charge, but the start test counted it as room
       for the opposite phase, so the electrode took both: 0.96 V at 1 kOhm and 0.81 V at 10 kOhm
       (sequencer and model in Icarus, 3.6 V), and an estimated 3.1 to 3.3 V on the electrode
       side's clamp pair at fast.
     - serious
     - A start now waits for the running charge to reach zero, so booked charge never makes room
       for a phase. Balanced pulses still follow at once; the trains peak at 0.526 V on 10 nF.
     - ``logic_bench``: the pump-then-reverse trains of tb_channel at 1 and 10 kOhm, and the
       residual-charge cases of tb_sequencer; the planted fault ``charge_limit_late``.
   * - 26
     - The power-up condition gave a duration, not a slew: VDD at 3.3 V within 5 us and 3.6 V by
       100 us, or a dip to 2 V for 15 us with a fast recovery, recreates the fast ramp (3.05 V on
       the off low side's V_GD at a 20 us ramp).
     - moderate
     - The datasheet requires a slew of 36 mV/us at most at every level, and reset with a new
       ramp after any dip below 3.0 V.
     - ``powerup_hv_vmax`` at the 100 us linear ramp; the dip is a stated condition, not simulated.
   * - 27
     - The charge limit counts clock periods in units of I_ref, so a slower clock or a high full
       scale gives more charge per phase (0.553 V on 10 nF at 0.95 MHz).
     - minor
     - The datasheet states that the bounds scale with the full-scale gain and 1 MHz / f_clk.
     - None; a statement of the interface.
   * - 28
     - Suspected, not shown: with VDDL or I_ref lost while VDD stays up, the gate rails lose their
       bias and vgl may drift towards VDD.
     - unknown
     - The datasheet requires VDDL and the reference whenever VDD is up, and VDD off first.
     - Not simulated.


Review of the signed-off channel
--------------------------------

The channel that ended both configurations in SIGNOFF PASS was read as netlists, layout script and
waveforms, and its CI was run on a clean clone. Three reviewers read the analog blocks, the logic
and model, and the layout. The cases below are repairs of that channel. Each repair has the
shortest run that shows the fault and the repair in ``doc/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Slow devices at 85 C and VDD 3.6 V, channel idle: vgh 3.02 V and vf 3.13 V, because the
       single long diode of the vgh shunt rose 0.3 V from 0 to 85 C; the start-up bench read
       3.128 V on the Z_m follower's supply switch. No corner paired slow devices with 3.6 V.
     - serious
     - vgh comes from an NMOS diode under a PMOS diode and V_stack from two PMOS diodes, each near
       its zero-TC point at 1 uA: vgh 2.44 to 2.75 V and vf 2.52 to 2.86 V over every process
       corner, 0 and 85 C and both ends of both supplies.
     - ``stress_hv_vmax`` at fast, ``stress_hv_vmax_slow_hot`` and ``stress_hv_vmax_fast_cold``,
       the ``powerup_hv_vmax`` rows alike; ``make hvrange`` over 40 conditions (doc/hv_range.md);
       bench ``rails`` over the 24 conditions.
   * - 30
     - No HV row ran with mismatch, and the rails came from about 1 uA through small mirrors: 22 to
       25 mV sigma on vgh, vf and V_stack (bench ``rails``, 10 samples, slow, 85 C, 3.6 V).
     - serious
     - The rail bias mirrors are long and four to eight times larger: 7 to 10 mV sigma.
     - ``stress_hv_vmax_slow_hot`` and ``stress_hv_vmax_fast_cold``, 5 samples each.
   * - 31
     - Every HV budget leaned on a 0.525 V double layer, but a die at the +4 % limit of the
       full-scale row leaves 0.546 V, and 0.557 V with the slowest legal clock.
     - serious
     - Every HV pair is budgeted for 0.557 V: V_stack + 0.557 V is at most 2.86 V.
     - ``stress`` (trim code 20, 0.98 MHz, 0.558 V on its double layer), ``discharge`` with
       0.56 V left, ``stress_v_peak``.
   * - 32
     - Both high sides conducted together at the swap: the incoming side's turn-on delay came from
       a limiter whose current followed its own V_GS, 25 ns at fast and 0 C against a 55 to 85 ns
       turn-off, about 3 to 6 pC at 1 kOhm (bench ``swap``). The off-leak window started 2 us after
       the swap and never saw it.
     - serious
     - The limiter is biased from I_ref through vbd, so the incoming side turns on 100 to 150 ns
       after the command and 45 to 80 ns after the outgoing side is off. The off-leak window starts
       at the swap.
     - ``swap_gap`` at every corner, 0 and 85 C, 3.0 and 3.6 V; ``excursion_off_leak`` and
       ``excursion_swap_charge``.
   * - 33
     - The net charge had grown to 1.7 to 2.1 pC at full scale. The phases' settled currents
       differed by 26 nA: vf followed vgh, whose dips at every low-side turn-on recovered over tens of
       microseconds, and the current moved 0.2 % with vf within a phase.
     - serious
     - The supply regulator refers to vq, a copy of the vgh shunt that carries no switching load:
       0.15 pC at tt.
     - ``net_charge``, ``net_charge_stretch``, ``excursion_net_charge``.
   * - 41
     - A stopped or slowed clock held a phase on, since a phase ends only on a clock edge: a clock
       held high after edge 25 of a full-scale phase at 10 kOhm + 10 nF put 24.8 nC and 2.48 V on
       the double layer by 600 us (cutoff deck without the watchdog, tt).
     - serious
     - A clock watchdog with its own time base (two timing capacitors that ``tick`` resets in
       turn, T_trip 1.14 to 1.76 us), the pin ``fault`` and the sequencer's response: the phase
       ends, the bridge goes to DIS, the second phase is skipped and ``fault`` holds until reset.
       The datasheet states the clock range (0.98 to 1.02 MHz) and the bound.
     - ``cutoff_charge`` (at most 2.97 nC) at tt, slow and fast, ``cutoff_fault``,
       ``cutoff_charge_clock_low``, ``cutoff_hv_vmax``; the watchdog rows over 0 and 85 C and both
       VDDL ends with 5 samples; ``pulse_no_fault`` and ``cutoff_no_early_trip``; ``logic_bench``.
   * - 42
     - The m-DAC's source switches returned through Metal1 tie rails about 180 um long: +1.43 to
       +1.69 % copy error with the drawn rails as resistors, which the capacitance-only extraction
       could not show.
     - serious
     - Straps of Metal1 and Metal2, 4 um wide, tied at both ends and the centre; M1 returns on its
       own lines to ``vss_m1``. core_copy reads M1 in its own branch with every drawn return wire
       as a resistor at worst-case metal.
     - ``core_copy`` at m = 1 and m = 7 in ``signoff/core.toml`` (-0.076 to +0.090 %).
   * - 43
     - M1 and bit 0 of the m-DAC and bit 0 of the n-DAC were off their arrays' centres (M1 by
       19.9 um).
     - serious
     - Half units in the rows 2 2 1 M 0 1 2 2 and 2 2 1 0 M 1 2 2; the n-DAC's bit 0 between the
       halves of N_ref. ``make layout`` prints each group's centroid, within 2 nm of the centre.
     - ``make layout`` (run by CI's build); ``core_copy`` at m = 1.
   * - 44
     - The model agreement was judged at one point, where the trim and output-resistance terms
       vanish; the switch resistances were fixed numbers.
     - moderate
     - The model bench compares trim codes 0 and 31, the sink at 0.3 and 1.0 V and the pulse
       bench's phase charge, and measures the bridge's switch resistances.
     - ``model_agreement`` and ``model_agreement_law`` (at most 1 %).
   * - 45
     - Lesser items: the bridge block benches read HV pairs with no row; the 10 kOhm pulse rows ran
       one polarity; the settle window started 2 us after the phase edge unexplained; XPY's n-well
       sat on vgh below vref's idle level; a reset in mid-phase was not run on transistors; the
       logic bench's random section accepted 26 of 400 starts; the flow's annotation and endpoint
       reports were not enforced; the n-DAC's dummy count and the dummy-row spacing differed from
       the drawing.
     - minor
     - The block benches' HV readers are dropped (the stress, power-up and cutoff benches read
       every HV pair); ``make polarity`` records both polarities of the pulse and excursion
       benches; the settle bench prints the time from the phase edge into the 1 % band; XPY's
       n-well is on vf; a reset after edge 25 of a phase is run on the channel; the random section
       waits for the running charge to clear (309 of 400 accepted); the flow withholds its figures
       on either report; the schematics list the dummies as drawn and the dummy rows sit at the
       unit pitch.
     - ``settle_entry``; ``reset_cut_v_min`` and ``reset_cut_hv_vmax``; ``logic_bench``;
       ``flow_*``; doc/polarity.md; the ``ndac_bit3_unit_missing`` fault on the drawing.

Review of the phase limit and the new gate rails
------------------------------------------------

Before design work on them, the phase limit (a clock watchdog, the pin ``fault`` and the
sequencer's response), the diode-stack gate rails and the HV budget for the whole legal range were
given to one fresh reviewer with the specification and the changed plan only. It worked the cases
by hand and with small decks of single devices, resistors and capacitors at the kit's corners, and
ran no simulation of the channel. It found these cases sound: no legal pulse trips the watchdog
(periods up to 1.053 us against at least 1.151 us), the stopped-clock bound of 5.59 nC at 1 MHz,
a fast clock, the response order (no node below ground, DUMP forced on while a low side is still
on reaches at most about 1.8 V), a reset with the clock stopped, and V_stack + 0.55 V at or below
2.9 V with the switches still driven at 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or answer
     - Covered by
   * - 34
     - The plan said that every copy of I_ref stops while ``en`` is low, which includes IDLE, DIS
       and the fault state: the rails would decay (V_stack 2.17 to 0.79 V and vgh 2.56 to 0.73 V in
       10 ms in the reviewer's deck), DUMP would open, the off low sides' gates would rise with vgl,
       and the watchdog would have no bias in DIS.
     - serious
     - A fault of the plan's text, not of the channel: ib_rail, the regulator's bias and reference
       and the watchdog's copies come from a reference that ``en`` does not gate; only the current
       path's copies stop.
     - ``stress_hv_vmax`` (IDLE before, between and after the pulses, DIS); the watchdog bench
       starting from zero bias with ``busy`` rising.
   * - 35
     - The largest legal double layer is not 0.55 V: with a clock 5 % slow and the +4 % gain limit
       it is 0.575 V.
     - minor
     - The legal clock is 0.98 to 1.02 MHz, so the largest legal double layer is 0.557 V, and every
       HV pair is budgeted for it.
     - ``stress`` (trim code 20, 0.98 MHz), ``discharge`` with 0.56 V.
   * - 36
     - A clock slow enough to lengthen every period to just under the longest trip time (about
       1.9 us) is never caught and puts about 10 nC in each phase, 1.04 V on 10 nF; the second phase
       then lifts its electrode so far that electrode-domain shifters and Mc see 3.03 to 3.35 V.
     - moderate
     - Not fixed. A clock that slow is outside the legal range, the phase limit bounds each phase to
       about 10 nC there, and the datasheet says that the HV pairs are not held in that case. The
       interphase monitor of the electrode-monitor work checks the double layer before the second
       phase.
     - The datasheet's phase-limit section; the watchdog rows hold the trip time.
   * - 37
     - Clock glitches or runt pulses: an edge that resets the watchdog's capacitor without
       advancing the sequencer, or a glitch that corrupts the phase counter (for example 31 to 63
       in a 50-clock phase), keeps the phase on with the watchdog satisfied.
     - moderate
     - The watchdog is reset by ``tick``, which the sequencer's own flops toggle on every clock
       they register, and a counter value beyond the state's programmed width is decoded as a
       fault.
     - ``logic_bench`` (runt and forced counter cases).
   * - 38
     - The trip-time spread is slightly wider than planned (1.15 to 1.91 us) and the one-shot may
       leave charge on the timing capacitor.
     - minor
     - The trip time is measured over the whole legal range with mismatch, and the one-shot's
       residual is measured.
     - The watchdog rows.
   * - 39
     - The supply budget leaves out the rails' feed, the regulator's reference and the watchdog:
       about 55 to 56 uA instead of 46.5 uA.
     - minor
     - None in the design; the figure is measured (55.5 uA at tt before the watchdog).
     - ``supply_current``.
   * - 40
     - vgh moves 7.6 mV per 1 % of its feed current, so the feed mirror's mismatch uses up the vf
       margin; and vgh does not follow VDD at 3.0 V as the plan said.
     - minor
     - The rail mirrors were enlarged (case 30) and the comment was corrected; vf stays at or below
       2.87 V over 10 samples at the worst condition.
     - ``stress_hv_vmax_slow_hot``; bench ``rails``.
