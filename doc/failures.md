# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures are schematic
simulations at the corner named.

## Output resistance near 0.3 V (rout, row output_resistance)

1. With A_v's pair at L = 1 um and its mirror load at L = 2 um, x - d2 moved by 5 mV across the sink
   range and the output resistance fell to 1.2 MOhm near 0.3 V (tt, m-DAC units 20/2 um, block 1
   replaced by an ideal fold current). Cause: A_v had about 45 dB of gain. Fix: pair at L = 4 um and
   load at L = 8 um.
2. With real block 1 the point-wise figure was 3.1 MOhm at tt and 2.0 MOhm at fast, with its minimum
   at 0.3 V. Cause: M1 and M2 (W/L = 10) leave saturation near 0.29 V at 85 C. Fix: m-DAC units of
   40/2 um gave 4.5 MOhm at tt and 3.6 MOhm at fast, still short; units of 80/2 um gave 5.9 MOhm at
   tt and 5.2 MOhm at fast.

## Z_m loop stability (stb, rows phase_margin_zm)

1. Broken at g, the Z_m loop read 31 degrees with its crossover at 15 to 55 MHz. Cause: the Miller
   capacitor from y to the OTA output forms a positive local loop once the outer loop is opened at
   g, so that break point gives no valid margin. Fix: the loop is broken on the y feedback wire, and
   amp_zm has a separate port (yc) for the compensation return.
2. With the 80/2 um m-DAC units the margin read at the first crossover looked healthy, but the loop
   gain rose back to +2 dB near 35 MHz with the phase near -190 degrees. Cause: the output follower
   driving about 2 pF of M1 and M2 gates peaks there, and y had almost no capacitance, so the g-to-y
   stage kept its gain. A larger nulling resistor (38 kOhm) made it worse by flattening the gain near
   0 dB above the crossover. Fix: capacitance from y to ground, and the bench now takes the worse
   margin of the first and last crossings.
3. At slow the margin was 53 to 54 degrees at n = 1 (2 pF on y, nulling resistor 22 kOhm, follower
   at 3 uA). A larger nulling resistor (33 kOhm) mended n = 1, but at m = 7, n = 15 the gain rose back
   above 0 dB and the worse crossing fell to 17 to 44 degrees; 3 pF on y alone left 40 degrees there.
   Cause: the follower peaks on the gate capacitance of M1 and all seven M2 units, most at slow. Fix:
   follower bias 6 uA, 3 pF on y, nulling resistor 33 kOhm, which gave at least 59 degrees at slow,
   75 at tt and 71 at fast.

4. After the regulated supply and the fold change, the worst margin was 59.8 degrees at tt with a
   4u/1u follower, and 42 degrees at slow full scale with a 1u/2u follower, whose weak gm let the
   loop gain peak back above 0 dB at 3.6 MHz (bench stb). Fix: a 2u/2u pair, which lowers the OTA's
   transconductance, a 48 um square Miller capacitor and a 2u/1u follower at 6 uA: at least 64
   degrees at every code, load and corner on the schematic (bench stb at tt, slow and fast).
5. The last CI run, on the channel with the new gate rails, failed phase_margin_zm: 54.47 degrees at
   fast, m = 7, n = 1, 10 kOhm, against 55 (`signoff sim signoff/junstim.toml stb --corner fast
   --at mcode=7 --at ncode=1 --at rload=10000 --at dlpath=1`, extracted core, other blocks
   schematic). Cause: with the diode-stack rails vf sits lowest at fast and 85 C, 2.42 V here, and
   the loop's second pole moves in; with vf forced from an ideal source the same point read 55.6
   degrees at 2.42 V, 56.8 at 2.6 V and 68.6 at 2.8 V. A nulling resistor of 24 squares instead of
   12 read 65.5 degrees there, but raised a second crossing near 5 MHz at n = 15 (25 degrees at
   slow, 37 at tt). Fix: the Miller capacitor's sides grow from 48 to 56 um. The stb rows then read
   at least 60.4 degrees (fast), 71.5 (tt) and 79.9 (slow) over every code and load, and start-up
   at slow, m = 7, n = 15 takes 8.98 us against 6.85 us before (limit 12 us).

## Supply current in DIS (pulse, row supply_current)

1. The pulse bench drew about 310 uA from VDD through DIS, with no electrode current. Cause: with en
   low the bias of Z_m stops and its OTA output floats near its last value, so the output follower
   stayed on against the switch that holds g at ground. A pull-down on the OTA output moved the fight
   instead of ending it (about 210 uA), because the pair then pulls the mirror diode down and the
   PMOS load drives the output. Fix: the follower's supply runs through an HV PMOS whose gate is the
   Z_m bias diode, so the follower has no supply once its bias stops.

## Sequencer

1. In the d_cosim bench the sequencer ran at twice the clock rate. Cause: a plain adc_bridge reports
   an unknown level between its thresholds, and Verilog counts 0 to X to 1 as two rising edges. Fix:
   clock, reset and start enter through a hysteresis stage of two adc_bridges and an SR latch.
2. The decay credit floor(|Q|/256) stops at |Q| below 1 pC, so Q never returns to zero and a full
   start in the same direction would be refused forever. Fix: while Q is not zero the credit is at
   least one LSB (1/256 pC) a clock.

## Start-up at code 1 (startup, row startup)

1. With 2 pF on y and a 22 kOhm nulling resistor, code 1 (m = 1, n = 1) settled in 12.3 us at tt and
   17.9 us at slow. After the Z_m changes for stability (3 pF, 33 kOhm, 6 uA follower) the CI run
   gave 10.9 to 11.1 us at tt but 12.8 and 13.0 us at slow for the n = 1 codes, against 12 us.
2. The waveform at slow, n = 1 (bench startup, before the fix) showed the cause: with en low the Z_m
   output o floated near VDD, so when en rose the follower drove g to 1.86 V, M1 and M2 sank
   0.83 mA, y fell to 0 V, and then 1 uA recharged y and the Miller capacitor at 0.16 V/us. Fix: o
   and g are held at 0 V while en is low, so g follows the OTA's slew when en rises, and y is tied to
   vref through a PMOS switch driven by a level shifter of en, so it starts at the fold's own level.
   A first version precharged y from vgh instead and left y near 0 V in IDLE at slow (6.2 to 13.7 us
   at n = 1). With the fix the schematic settles in 2.5 to 6.2 us at every code and corner (bench
   startup, harness runs at slow, fast and tt); the CI figures are in the README.
3. The bench itself reached its IDLE state through ngspice's transient fallback, which stopped after
   10 us with the gate rails' vgh at 0.53 V. The deck now ramps the supplies from zero with uic and
   holds IDLE for 300 us before en rises.

## HV terminal pairs while en is low (rows pulse_hv_vmax, discharge_hv_vmax, excursion_hv_vmax)

1. The pulse bench read 3.00 V at slow, 3.30 V at tt and 3.60 V at fast. With en low at fast the
   start-up bench showed A_v's and Z_m's tail feeds and the keeper feed at 3.30 V (V_DS), M3 at
   3.12 V, the Z_m pair's V_GB at 3.60 and 3.21 V (its gates on y and vref, which float near VDD with
   no fold current), the Z_m follower at 3.60 V. With en high at fast the follower sat at 3.00 V and
   at code 1 vref sat at about 3.05 V. Cause: every VDD-side branch of the current path has one
   device that carries all of VDD once its current stops, and the fold diode's V_SG at 0.5 uA is
   only 0.52 V at fast. The first fix proposed (a switched supply and a precharge from vgh) was
   broken by the review of the change (cases 20 to 23 of the design review): the supply stepped at
   en and nothing held it in IDLE. Fix: the current path runs from vf, held near vgh by an always-on
   mirror-output regulator (vf_reg), so every device under it sees at most vf, 2.6 to 2.9 V. The
   start-up bench now reads at most 2.90 V at fast and 2.75 V at slow from IDLE through start-up
   (schematic, harness runs).

## Electrode peak above VDD (excursion and pulse, rows excursion_v_peak and pulse_v_peak)

1. At 1 kOhm + 10 nF the lifted electrode reached VDD + 0.550 to 0.554 V against 0.53 V, and the
   pulse bench showed VDD + 0.63 V at 10 kOhm, while the double layer holds 0.525 V. Cause: at the
   swap into the second phase the low side of the lifted electrode turned on about 50 ns after the
   edge, after the other high side had lifted the electrode, and its gate rose from vgl to vgh in
   1.8 ns. The 35 fC that went through C_gd of the 120 um switch landed on the electrode while it
   floated behind the load resistance. A one-swap deck of the switch array showed it: holding LS2
   off at the swap, and nothing else, took the peak from 0.6375 to 0.5250 V at 10 kOhm and from
   0.5532 to 0.5250 V at 1 kOhm. Fix: the low-side commands come from the shifters' fast ob, and a
   current-starved first stage with an 8 x 8 um MIM Miller capacitor makes the low-side gate rise
   in about 150 ns. The pull-down to vgl is 0.5 um wide, because at 2 um it conducted through each
   slow edge and lifted vgl by 70 mV at slow. The excursion peak then read 0.5245 to 0.5266 V at tt,
   slow and fast, both polarities, and the bridge bench 0.5286 to 0.5290 V at 10 kOhm (schematic,
   benches excursion and bridge, with the current path of the first cut). With the regulated
   current path and the drawn core, a run without the narrower pull-down read 0.552 V at fast in
   the pulse bench and 0.549 V in the excursion bench; the CI figures with it are in the README.

## High sides conducting together at the swap (bench bridge)

1. In the bridge bench at tt the double layer loses about 2 pC at 1 kOhm at the swap, against the
   1.0 pC the plan gives the bridge; the excursion row holds (0.007 to 0.012 %). Cause: the high
   side turning on starts to conduct about 46 ns after the edge, while the one turning off needs up
   to 57 ns, because its gate rests at a level that depends on history (0.94 to 1.22 V) and the
   float shifter's weak pull-up recharges it slowly. A 36 um limiter in the shifter moved the
   turn-on to 81 to 124 ns and cut the bridge charge to 0.005 to 0.33 pC, but both electrodes then
   dipped about 1 V while floating, the supply current rose to 60.4 uA and the discharge deck lost
   its operating point at tt. Not fixed.
2. The bench swap (bridge alone, 1 kOhm + 10 nF charged to 0.5 V, IP then the ANOD pattern) showed
   the overlap across the legal range: the double layer lost 3.2 pC at fast, 0 C, 3.6 V and 5.8 pC
   at slow, 85 C, 3.6 V, against 0.06 pC at tt, slow and fast. Cause: the incoming high side's
   turn-on delay came from the shifter's limiter PMOS with its gate at ground, whose current
   followed its own V_GS, so the delay was 25 ns at fast and 0 C and 45 ns at slow and 85 C, while
   the outgoing side took 55 to 85 ns to turn off. Fix: the limiter's gate sits at vbd, a 0.3u x
   12u PMOS diode on vgh carrying 0.5 uA copied from I_ref, so its current no longer follows the
   process or the temperature. The outgoing side is now off 38 to 87 ns after the command and the
   incoming one starts 100 to 147 ns after it, a gap of 45 to 77 ns, and the double layer loses
   0.05 to 0.08 pC at the five conditions.

## Supply current (pulse, row supply_current)

1. The CI run of the first cut read 59.8 uA at tt against 60 uA. Each 1 us window from ARM to the end
   of the second phase drew 56.6 to 57.6 uA (bench pulse at tt, before the fix), so the start-up
   transient was not the cause but the DC current: the fold diode and M1 carried 15 uA each. Fix:
   N_ref is two unit devices, so the fold diode carries n*I_t/2, and the fold is 1 to 2, so M1 keeps
   n*I_t. The regulator adds 2 uA (1 uA tail, 1 uA bleed); the guard's vcas and keeper copies now
   run at 0.5 uA. The pulse bench at tt then reads 54.3 uA (extracted core): 49.6 uA in each window
   of the phases, and 54.3 uA in the first microseconds of ARM and DIS, where the n-DAC's gate
   capacitance (about 5 pF on it) charges from VDDL and the bridge's drivers switch. A 3 uA follower
   and a 1 uA regulator tail with a 100 to 1 mirror were tried and dropped: the first let the Z_m
   output reach its floor at fast with n = 1, the second left the regulator's margin at 40 degrees.
   The 50 uA aim is not reached; the locked 60 uA row is met.
2. The last CI run of this issue reads 51.4 uA at tt, with the bridge's narrower pull-downs, the
   follower's supply switch and the vcg hand-over fix all in. Which of them took the 2.9 uA was not
   measured separately. The 50 uA aim is still not reached.

## Full scale at fast (pulse and trim, rows function_corners and full_scale_trimmed)

1. The pulse bench runs at trim code 16. At fast the full scale now reads 4.4 % high (109.6 uA at
   bench stb and startup, fast) against 0.2 % in the first cut, so the worst phase charge is 4.41 %
   against 4 %. Not analysed at the time; the row went on the pending list.
2. The error follows VDDL, not the process: at fast, 27 C and code 14 the full scale read 104.81 uA
   at VDDL 1.2 V and 109.49 uA at 1.32 V (operating point of the trim deck, extracted core), and the
   trim bench's fast run at 85 C, 3.6 V and 1.32 V read +3.85 % after trim. Cause: the inverter that
   hands the cascode gate vcg back to the replica stack had a pull-up PMOS gated by it, so its V_SG
   was VDDL - V(it), close to threshold. At 1.32 V its current matched or exceeded the 75 nA of the
   pull-down at the final current (slow at 0 C, fast at 0 and 85 C), so vcg stayed tied to VDDL, the
   cascodes' c nodes sat away from V(it) and the second inverter drew 2.4 uA through its mid-rail
   input. A DC sweep of the old inverter alone (a scratch deck, not kept) put its threshold at 0.46
   to 1.15 times the final current across corners and VDDL. Fix: the pull-up's gate is on VSS, so it
   is a saturated 0.3u/70u PMOS, and the pull-down is one unit's copy of N_ref (2u/20u). The block
   bench handover (bench/blocks/handover.spice, which sweeps I_t into the n-DAC array) then puts the
   release at 0.15 to 0.39 times the nominal 1 uA at tt, slow and fast, 0 and 85 C, VDDL 1.08 and
   1.32 V, with 86 to 229 nA drawn from VDDL at the final current, and the trim bench at fast, 85 C,
   3.6 V and 1.32 V reads -0.32 to -0.04 % over five samples.

## Z_m output swing and the fold at fast, code 1 (stb, startup)

1. At fast with n = 1, y settled 0.46 V below vref and the current was 7.5 % high (harness run of
   bench startup). Cause: the Z_m OTA's output o could not go below its tail node, vref minus the
   pair's V_GS, and the follower needed o at g + V_GS = 0.93 V while the tail sat at 1.04 V. Fix: a
   longer follower (2u/1u, V_GS 0.87 V at fast) and a longer pair (2u/2u), and a fold unit of
   16u/6u instead of 36u/3.5u, which lowers vref at code 1. A 1u/2u follower also fixed the swing
   but let the loop gain peak again at 3.6 MHz at slow full scale (42 degrees).
2. At fast with n = 1 the current was 18 to 23 % high once the n-DAC switches were 0.5 um long. Cause:
   the kit's LV NMOS leaks more at longer L (about 1 nA at 0.13 um, 8 nA at 0.5 um, 85 C), and at
   code 1 fourteen off units leak into the fold. HV switches leaked a few pA, but their size broke
   the drawn switch row (DRC). Fix: the n-DAC switches stay at the kit's minimum length, and the
   m-DAC switches are half their earlier width. Code 1 still reads about 2.8 % above full scale's
   untrimmed error at fast (bench stb); the HV switch needs its own place in the layout.

## Idle current and the start of the Z_m loop (pulse, startup, rows supply_current and pulse_hv_vmax)

1. With o held at 0 V by a strong switch while en is low, the channel drew 50 uA in IDLE (operating
   point of bench fs with en low, tt). Cause: y and vref sit near 2 V in IDLE, so the unbiased pair
   conducts from the OTA's load into o and the switch, 38 uA. A switch in the load's source stopped
   the current but left the load's gate at 0 V, and when en rose the load kicked o up and, through
   the Miller capacitor, y to 3.2 V at fast. Tying the tail to vref did not stop the pair (it
   conducts towards o), and cutting the pair's output side stopped the current but gave 3.14 V on
   y at fast and 11.6 us at slow. Fix as built: a long pull-down on o (0.3u/20u), which limits the
   IDLE current through the pair to 0.1 to 1 uA; IDLE draws 10 to 11 uA in all at tt.
2. With that pull-down alone, o settled near 1.4 V in IDLE instead of 0 V (the pull-down is weaker
   than the pair), the follower drove 34 uA into XNOFF (48 uA in IDLE), and at the start of ARM the
   pulse bench at tt lifted y to 3.10 V: o rose from its idle level as P_o charged y with M1 still
   off, and the Miller capacitor carried the rise back onto y. Fix: the follower's supply switch of
   the first cut is back (an HV PMOS gated by the Z_m bias), so the follower cannot conduct while
   en is low. IDLE then draws 10.3 uA (operating point of bench fs with en low, tt), the start-up
   bench settles in 2.2 to 6.9 us with at most 2.89 V on any HV pair (harness runs at slow and fast,
   codes 1 and 105), and the pulse bench at tt reads 2.84 V from 150 us on.

## Supply regulator stability (stb, row phase_margin_vf)

1. The regulator with an 80 um square reservoir gave 44 to 46 degrees at slow with n = 1 (bench stb).
   Cause: the loop's crossover near 3 MHz came close to the pole at the mirror's gate. Fix: a 120 um
   square reservoir, 64 degrees or more at every corner.

## Power-up stress (bench powerup, item power_up_stress)

1. The HV rows take their pairs from 150 us, because with both supplies ramped over 2 us the bridge's
   gate rails, biased from I_ref, charge their reservoirs for about 50 us, and meanwhile the PMOS
   switch gates sit near ground with VDD on their sources (3.54 V at fast, bench powerup with a
   2 us ramp of VDD after VDDL). Cause: nothing orders the supplies. Fix: a power-up order rather
   than a circuit change. VDDL and the reference come first and VDD ramps from 0 V over 100 us or
   more, which the datasheet now requires. The powerup bench does exactly that, with `en` low and
   the sequencer's reset pattern on the bridge, and reads 2.89 V at fast with ramps of 50, 100 and
   200 us, and 2.76 V at tt and 2.74 V at slow with 100 us (extracted, all pairs from 0 us).

## Real-number model (bench model, rows model_agreement and model_agreement_law)

1. The first model bench ran each DAC code as its own operating point, and each needed ngspice's
   transient fallback (about 20 s) because Newton does not converge from the previous code: 7
   minutes at tt. A walk of DC sweeps from code to code stalled the same way at the switch
   thresholds, and a sweep's first point does not start from the last one. Fix: one transient walks
   through the codes on PWL sources with 10 ns edges, 15 us a code, and the bench averages the last
   2 us of each. With the transient's step limited only by its edges (`tran 1u`, not `tran 10n`,
   which caps the step at 10 ns) the bench takes under 2 minutes a corner.
2. With each bit normalised to bit 0 and the unit current from n = m = 1, the model's full scale
   read 1.07 to 1.10 % high at fast against 0.07 % at tt. Cause: the switched-off units leak, about
   3 % of a unit at n = 1 and 85 C, so each bit alone carries leakage that the full code does not.
   Code 0 cannot measure the leakage, because the loop does not regulate at the few nanoamps it
   carries (2.9 nA at fast). Fix: bits 0 and 1 are also measured together, which separates an
   offset from the weights. Taken as a DAC offset on both DACs, the disagreement was still 0.83 %,
   because the m-DAC's off units leak into the sink whatever n is. Taken as an n-DAC offset copied
   m-fold plus a sink leakage that adds to every code, the model agrees within 0.10 % at fast and
   0.01 % at tt and slow.
3. The tests of the model bench's measurement code (tests/test_model.py) found that the compliance
   knee came out one sweep step low and that a bit 0 with almost no current above the offset gave
   weights near 1e17 instead of an error. Both are fixed and the tests now pass.
4. The agreement row judged one point, full scale at trim 16 with the sink at 1.5 V, where the trim
   and output-resistance terms vanish, and the model held fixed switch resistances (150, 40 and
   400 Ohm). Fix: the bench also compares full scale at trim 0 and 31, the sink at 0.3 and 1.0 V
   and the charge of one full-scale phase through the bridge, and measures the switch resistances.
   Trim bit 4 had been measured by toggling it from code 16, which gives code 0, so its step is now
   taken between codes 4 and 20 and code 0 stays out of the fit.
5. With the new trim codes in the walk, the slow run read full scale 0.19 % high (0.013 % in the CI
   run before). Cause: the step from n = 15 straight to n = 1 stops the current for about 8 us at
   slow, and bit 0 was still rising when its 15 us segment ended, 0.12 % below the value it reaches
   when the bits run down. The code before the step (0 before, 31 now) decided how far. Fix: the
   n-DAC bits run down from bit 3, which leaves every segment within 50 ppm over its last 3 us.
   The tt run moved from 0.007 to 0.047 %, because bits 0 to 2 now settle from above.
6. The operating point of the current sink with the bridge and its gate rails never converged:
   gmin and source stepping failed with en high or low, phase high or low, and with every node
   started from separately converged halves, and ngspice's transient fallback took 60 to 100 s.
   Starting from a 2 us supply ramp instead stopped at slow 16 us in with a time step too small on
   iref (the startup and settle decks met the same), and 40 us of IDLE left the phase charge 0.07 %
   low while vgh was still 80 mV short. Fix: the phase deck raises VDDL first and VDD over 100 us,
   as the datasheet requires, starts ARM at 130 us and limits the time step to 100 ns. A 200 ns
   step stopped at tt on the ARM edge. The charge then reads 5.2551 nC at tt, against 5.2552 nC
   from a deck that reached its operating point through the fallback.
7. The bridge copies that give the switch resistances did not converge at DC in their test
   patterns (slow, and tt for some element orders), and a supply ramp stopped at slow and fast
   with a time step too small on the rail bias. Fix: both copies start from the operating point of
   IDLE with the bridge bench's tolerances and move to their patterns 1 us later. Note that the
   high side's on-state gate settles slowly: held from a 2 us supply ramp, HS2 read 134 Ohm at tt
   after 100 us and 133 Ohm after 400 us, against 121 Ohm from IDLE's operating point.
8. The model's testbench hung when the phase schedule began at 0 ns, because it then waited a
   negative delay. Fix: an event at or before the present time applies at once, and the tests run
   the testbench on a schedule that begins at 0 ns.
9. The two DC sweeps took 33 s, mostly for the operating point at 0 V, which needs ngspice's
   transient fallback, while a sweep that starts below about 0.3 V needs it too. Fix: one sweep
   from 2.5 V down to 0.02 V in 20 mV steps (9 s) gives lambda, V_sat and both compared sink
   voltages. With the phase deck the bench takes 130 to 160 s of CPU a corner (up to 200 s on an
   oversubscribed machine), against about 120 s before.
10. The three corners of `make linearity` compiled and ran the model in one folder under one
    binary name, so one run could load a binary that another was still writing. Running the
    three table commands side by side stopped one of them with a syntax error from vvp, while an
    older table of that corner was still in place for the record to read. Fix: the binary and its
    log are named after the parameter file.

## Charge limit against a fast load (logic bench, rows logic_bench)

1. The review of the restated guarantee showed that a 10 nF load could take two phases: pulses that
   pump one sign leave booked charge that the load has already lost, and the start test counted
   it as room for a phase of the other sign (0.96 V at 1 kOhm + 10 nF in the reviewer's Icarus run,
   against 0.525 V). Cause: the running charge is an upper bound of the electrode's charge only in
   its own sign. Fix: a start waits for the running charge to reach zero, which also removed the
   start test's adders. The channel testbench's pump-then-reverse trains peak at 0.526 V, and the
   planted logic fault changed from a limit of 5251 units, which no single phase can reach under
   the new test, to the running charge compared one unit late.

## Core layout (bench core_copy, signoff/core.toml)

1. The m-DAC's source switches returned through the substrate-tie rails, Metal1 0.26 um wide, each
   carrying 60 uA to one via stack at its left end, about 180 um from the farthest switch. The
   extraction holds capacitance only and the bench read M1 through a replica at ideal ground, so
   the copy error read -0.007 to 0.004 %. The fault-before run added the old rails, their via
   stacks and the trunk between them as resistors to the core's schematic in the core_copy deck at
   tt, with M1 read in its own switch: +1.43 % with typical metal (Metal1 110 mOhm/sq, 9 Ohm a via)
   and +1.69 % with worst-case metal (135 mOhm/sq, 20 Ohm a via), against 0.5 %. The replica read
   -7.5 % and -11.6 % in the same runs, so it could not stand in for M1 either. Cause: M1 shared
   the lower rail with three M2 units and sat beyond two of them, and the lower rail's current also
   crossed the trunk to the upper rail's stack, so M1's source sat 0.79 mV above the M2 mean at
   typical metal. Fix: every M2 switch lands on a strap of Metal1 and Metal2, 4 um wide, whose two
   rows are tied at both ends and the centre and joined at the left, where vss_m2 is labelled. M1's
   two switches reach their own 2 um lines through gaps in the straps' Metal1 and join at vss_m1.
   The bench reads both currents in their own returns, with every drawn return wire as a resistor
   at worst-case metal, as `make layout` prints it, and the row runs at m = 1 and m = 7. The
   repair-after run (`signoff run signoff/core.toml`) reads -0.076 to -0.072 % at m = 7 and +0.040
   to +0.090 % at m = 1 over tt, slow and fast.
2. In the 2 x 4 grid of whole m-DAC units M1 sat 19.9 um and 3.9 um from the array centre and
   39.9 um from the m = 1 copy, and bit 0 was off centre too. The n-DAC's bit 0, a single unit in
   two rows, sat half a row pitch (3.1 um) off. Cause: a whole unit, or one unit in two rows, cannot
   share the array's centroid. Fix: each m-DAC unit is two halves of eight fingers (40u x 2u), each
   its own instance with its own switch, in the rows 2 2 1 M 0 1 2 2 and 2 2 1 0 M 1 2 2. The n-DAC
   is drawn in three rows of seven with bit 0 between the two halves of N_ref in the middle row,
   whose sources pass under the bottom row to their switches. `make layout` prints each group's
   centroid, within 2 nm of its array's centre (the 5 nm grid).
3. The schematic listed 24 n-DAC dummies against 27 drawn, and in both arrays the dummy rows sat
   closer to the units (3.3 um in the n-DAC, 6.3 um in the m-DAC) than the unit rows to each other
   (6.1 and 7.7 um). Fix: the dummy rows sit at the unit row pitch, and the schematics list the
   dummies as drawn (28 units in the n-DAC, 24 halves in the m-DAC).
4. The n-DAC's two tie rails reached the vss trunk through separate single-via stacks with the
   trunk between them, so its rows returned through different resistances. No figure showed it.
   Fix: the rails are 1.5 um of Metal1 and join at the left before the one stack to the trunk.

## HV pairs over the whole legal range (bench rails, rows stress_hv_vmax)

1. With slow devices at 85 C and VDD 3.6 V, an idle channel held vgh at 3.02 V and vf at 3.13 V, and
   the start-up bench at m = n = 1 read 3.128 V (`signoff sim signoff/junstim.toml startup --corner
   slow --at temp=85 --at vdd=3.6 --at vddl=1.32 --at mcode=1 --at ncode=1`, worst V_DS of Z_m's
   follower supply switch). The bench rails (I_ref mirror, gate rails and regulator, channel idle)
   read vgh 2.47 to 3.02 V, vf 2.52 to 3.13 V and V_stack 2.10 to 2.49 V over tt, slow and fast, 0
   and 85 C, VDD 3.0 and 3.6 V and VDDL 1.08 and 1.32 V. Cause: the vgh shunt was one long NMOS
   diode (two 0.3u x 60u fingers at 1 uA) deep in strong inversion, whose V_GS rose 0.3 V from 0 to
   85 C at slow, not near its zero-TC point as its comment said; the V_stack diode (0.45u x 16u)
   likewise rose 0.2 V. No corner paired slow devices with 3.6 V. Fix: vgh is an NMOS diode under a
   PMOS diode, both 1u x 10u fingers at 1 uA, and V_stack two 2u x 5u PMOS diodes, each in its own
   well, all near their zero-TC points (diode sweeps at tt, ss and ff, 0, 27 and 85 C). The same
   conditions then read vgh 2.44 to 2.75 V, vf 2.52 to 2.86 V and V_stack 2.00 to 2.30 V, and the
   start-up case above read 2.852 V.
2. With 10 mismatch samples at slow, 85 C, 3.6 V and 1.32 V, the bench rails read sigma 22 mV on
   vgh, 25 mV on vf and 23 mV on V_stack. Cause: the rails move 5 to 8 mV per 1 % of their bias
   current, and the bias came through small mirrors (a 0.5u x 8u LV NMOS diode, 2u x 4u HV copies)
   with several percent of current mismatch; larger diode fingers changed nothing. Fix: the ib_rail
   reference and its copies in the I_ref mirror are 1u x 32u and 4u x 32u, and the rail mirrors
   4u x 16u and 8u x 16u: sigma 7 mV on vgh, 10 mV on vf and 8 mV on V_stack.
3. The HV rows took their pairs from the 10 nF pulse benches at trim 16, so the largest double layer
   they saw was 0.526 V, while a die at the +4 % limit of the full-scale row with a 0.98 MHz clock
   leaves 0.557 V. Fix: the stress bench runs trim code 20 at 0.98 MHz with the double layer and
   the phase widths scaled tenfold down (1 nF, 5 clocks), which leaves 0.558 V, and the discharge
   bench starts DIS with 0.56 V.

## Net charge (pulse and excursion, rows net_charge and excursion_net_charge)

1. The net charge had grown to 1.66 pC at tt and 2.1 pC at fast (10 kOhm + 10 nF, full scale),
   against 0.53 pC in the first cut. Splitting the pulse bench's electrode current into windows at
   tt showed where: the edge windows differed by 0.17 and 0.15 pC between the phases, but the
   settled currents differed by 26 nA (105.079 against 105.053 uA), 1.3 pC over 50 us. The current
   rose 0.08 % through the first phase and 0.24 % through the second, following vf, which rose 45
   and 64 mV as vgh recovered from its dips at each low-side turn-on (70 to 90 mV, recovering over
   tens of microseconds). The regulator held vf to vgh, so vf took the dips. Fix: the regulator
   refers to vq, a copy of the vgh shunt that carries no switching load, in vf_reg itself, biased by
   its own 1 uA copy of I_ref. The pulse bench at tt then read 0.15 pC (0.0029 %).
2. At 1 kOhm with fast devices at 0 C and 3.6 V the excursion bench read 24.5 nA of off-switch
   current against 10 nA, decaying from 58 nA to 6 nA through the second phase. Cause: not the off
   switches but impact ionization in the sink-side low switch, which works as a cascode with up to
   2.4 V across it while its electrode is above VDD (PSP's iavl, 61 nA at 105 uA and V_DS 2.4 V in a
   single-device run at ff, 0 C). That current flows from the electrode to the substrate and adds
   about 1 pC to the second phase at 1 kOhm; at 10 kOhm the electrode sits 1 V lower and it
   vanishes. Fix of the measurement: the bench reads the low switches' iavl and takes it out of the
   off-switch current, printing it apart (isub_pc). The charge itself stays in the net-charge rows.

## Bench failures

1. The stb deck's operating point put the bridge's level-shifter latches in the wrong state, with
   the low side off and the current source railed. Cause: a DC operating point picks either state
   of a latch. Fix: the stb deck loads the loops with the bridge's switches and gate rails, their
   gates held at the levels the drivers give in CATH, so no latch is left to resolve.
2. With the plain 10 nF, the stb control case still held the full sink current, because DUMP
   conducted once sink fell below its off level. Cause: the check looked at the sink current only.
   Fix: the check requires the full current in the electrode itself.
3. The whole-channel benches could not find an operating point (timestep too small in the
   transient operating point). Fix: they power up from zero, with both supplies ramped over 2 us and
   the transient started with uic, and the electrode model carries a 10 GOhm faradaic leak that gives
   stim a DC path.
4. With abstol = 1e-13 and chgtol = 1e-16 set for every bench, the excursion deck stopped at the
   start of ARM on its sink ammeter; without them the discharge deck stopped at slow. Fix: only the
   discharge deck sets them.
5. The settle and discharge decks reached their operating point only through ngspice's transient
   fallback. Fix: both ramp the supplies from zero and start with uic; the discharge deck sets the
   double layer's 0.5 V as the capacitor's initial condition and takes the time constant from 10 us.
   At tt the settle bench then read 0.030 % and the discharge bench 106.8 us, against 0.025 % and
   103 us before (schematic). Once the current path ran from the regulated supply, the settle
   bench at slow read 99.99 % (CI run before the last): its phase began 21 us after the supply
   ramp, before the gate rails and vf had settled. The deck now holds IDLE for 200 us; two samples
   at slow then read 0.17 to 0.19 %. The discharge deck likewise keeps SD open until 150 us.
6. With the regulator in place the stability deck's DC operating point failed at fast with n = 15 and
   10 kOhm, and ngspice's default transient fallback (10 us) left the gate rails uncharged, so the
   channel sank 34 nA. Fix: starting guesses for vgh, vf and vgl, and a 400 us fallback in the DC
   decks.
7. The bridge block benches included the analog files through one machine's path and loaded the
   models themselves, and their own .param vdd=3.3 vddl=1.2 came after the corner's parameters, so
   their slow and fast runs used the tt supplies. Fix: both decks include through $ROOT, leave
   models and supplies to signoff, and take their HV pairs with tools/hv_stress.py from hv.raw,
   written from 60 us and 55 us on, after the rails settle.
8. The stability deck's operating-point check required the sink current within 5 % of the code's
   nominal current. At fast the untrimmed current is 4.6 % high at full scale and 5.1 % high at
   code 1, so the check failed there although the operating point was right. Fix: the check asks
   for the sink current within the untrimmed spread (12 %) and for the electrode to carry the sink
   current within 1 %, which the control case with the plain 10 nF still fails.
9. The CI run took 76 minutes against its 30-minute aim. Each pulse and excursion run took 27
   minutes (68,000 time points at tt), because both clock sources of the deck ran for the whole 450
   us and every corner of their waveforms cut the time step of the whole channel, 7 ns on average.
   The trim row repeated the same search at all eight conditions of a die. Fix: the sequencer's
   hold-off after reset passes on a digital 4 MHz clock, which forces no analog time steps, and the
   1 MHz clock with real edges starts at 280 us. A digital clock for the whole run stopped ngspice
   with time-reversal errors of the cosimulation once the channel was active. The pulse now takes
   11,700 time points and 285 s at tt, slow and fast, with the same figures to four digits
   (q_err_pct 0.1010 against 0.1011 %, net_pct 0.03168 % at tt). The trim search runs once per
   corner and sample and the other runs of that die take its code.
10. The rout deck reached its operating point only through the transient fallback at tt (signoff
    noted it in the CI run), because its sweep began at a 0.2 V sink, where Newton with gmin and
    source stepping failed. Fix: it sweeps down and up from 1.5 V, where Newton converges. The
    figures hold (13.60 against 13.58 MOhm at tt, 8.92 MOhm at fast).
11. The first CI run with the model, the flow, the power-up bench and a lowest-code pulse took 1819 s
    and 3.16 CPU hours, over the 30 minutes and 3 hours it must keep. Larger maximum time steps
    in the startup and settle decks (200 and 100 ns) stopped both at slow with a time step too
    small on `iref` at 16 us; starting the startup deck from a DC operating point instead of a
    supply ramp needed ngspice's short transient fallback and left the gate rails uncharged; KLU
    ran the pulse deck's first 280 us in 58 s against 50 s with the default solver. None of them
    was kept. Fix: the lowest-code pulse is `make lowcode` and its figures are recorded in the
    datasheet, the model's DNL rows (and with them the planted n-DAC fault) run at tt, the
    compliance sweep of the model bench starts at 0.5 V, and `make test` leaves the logic
    testbench to `signoff`, which runs it anyway.

## Phase limit (watchdog, cutoff, logic benches, flow)

1. With the channel of commit 54762f1 a clock held high after edge 25 of a full-scale cathodic
   phase left the current on. A copy of the cutoff deck without the watchdog, run to 600 us at
   tt, read 0.88 V on the double layer at 400 us, 1.91 V at 500 us and 2.48 V at 600 us, still
   rising at 5.7 mV/us, with 24.8 nC delivered (extracted core, other blocks schematic). Cause:
   a phase ends only on a clock edge. Fix: the clock watchdog and the sequencer's fault response.
   The cutoff bench at tt now reads 2.78 nC and 0.278 V when SD has closed, 1.55 us after the
   last edge, with the current below 1 uA 35 ns after the fault (extracted core, other blocks
   schematic).
2. The plan's counter check, remaining above the state's width less one, misses a flip that
   stays below the width. With it the logic bench's case "remaining bit 4 set at clock 31 (9 to
   25)" ran the phase 16 clocks long. Fix: a second counter runs up beside remaining and their
   sum must equal the width less one on every clock, which catches any single flip of either.
3. The first cut stopped the transient at fast, 0 C and 1.08 V when the comparator tripped
   (timestep too small on iref). Cause: the comparator's output swing reached P_ref's gate
   through its load copy. Fix: the watchdog's copies take their gate through 100 kOhm of rppd.
4. The fault latch flipped with its set input low at the comparator's crossing: at tt the trip
   read 1.422 us in one start and 1.464 us in the other, and with 0.2 pF on both latch nodes
   fast, 0 C and 1.32 V still read 1.135 against 1.190 us (block bench). Cause: a Newton step of
   the transient landed in the latch's other state; with a smaller time step both starts read
   1.471 us. Fix: 0.2 pF on each latch node and feedback devices 2 um long, so the set path
   alone can flip the latch.
5. The first cut reset C_t with a 20 ns one-shot, an XOR of tick and a copy delayed in an rppd
   and MIM stage. In the channel each tick edge then cost about 180 extra time steps: 219 a
   clock in the phase against 36 with tick left unconnected (scratch runs of the cutoff deck to
   330 us at tt). The pulse bench did not finish within signoff's 30 minutes, and the cutoff
   bench took 12 minutes. An ideal bias for the watchdog changed nothing, so the cost was its
   own edges, not coupling into I_ref. Fix: two capacitors take turns, so a tick edge starts a
   ramp from zero without a one-shot; the channel then takes about 150 steps a clock in the
   phase. A version that emptied the resting capacitor with a current sink along a ramp took
   147 and was not kept. The pulse bench takes about 15 minutes at tt on a shared machine, and
   the cutoff bench 6 minutes.
6. The first cutoff deck printed the time of the fault as its fault figure. Cause: in a control
   line ngspice takes `>` as output redirection, so `let fault = t_fault > 0` assigned t_fault
   and wrote a file named 0. Fix: the comparisons in the control sections use `if`.
7. The flow's timing report showed 21 unannotated drivers, the clock tree's dummy loads
   (clkload0 to clkload20), whose outputs float and so have no parasitics. Fix: the tree is
   built with `-dont_use_dummy_load`. A false path from `fault` then left the first
   synchroniser flop's D pin unconstrained; the false path now covers hold only, so the forcing
   gates keep a setup requirement. The script withholds its figures on either finding, and a
   planted SPEF with one net removed made it exit with "figures withheld".

## Lesser items of the review of the signed-off channel

1. The bridge block benches read HV pairs that no row judged. Fix: their readers are dropped; the
   stress, power-up and cutoff benches read every HV pair of the channel.
2. The 10 kOhm pulse rows ran cathodic-first only. `make polarity` (doc/polarity.md) runs the pulse
   and excursion benches in both polarities at tt, slow and fast: the figures differ by 0.042 % at
   most. The pulse rows stay cathodic-first, and the excursion rows run both polarities at fast.
3. The hold window of hold_in_phase starts 2 us after the phase edge with no reason given. The
   settle bench now prints the time from the edge until the current stays within 1 %: 0.91 to
   0.95 us at slow over its 10 samples (row settle_entry, at most 2 us).
4. XPY's n-well sat on vgh while vref, its source in idle, rests on vf, up to 0.1 V higher. Read
   from the netlist; no run was made to show a current. Fix: the n-well is on vf.
5. No transistor bench asserted reset in mid-phase. The cutoff bench with reset = 1 pulls rst_n low
   after edge 25 of a full-scale phase with the clock running: at tt the current is below 1 uA
   35 ns later, the low side opens 202 ns later, no electrode goes below 1.668 V and the largest
   HV pair is 2.746 V (rows reset_cut_v_min and reset_cut_hv_vmax).
6. Since starts wait for the running charge to clear, the random section of the logic bench
   accepted 26 of its 400 starts. Fix: seven starts in eight wait for the running charge to clear,
   so 309 of 400 are accepted and the rest test the refusal.
7. The flow's annotation and endpoint reports were printed but not enforced, and the n-DAC's dummy
   count and the dummy rows' spacing differed from the drawing: see the phase limit (item 7) and
   the core layout (item 3).

## CI time (every bench)

1. The last CI run took 2956 s of wall time, against the 30 minutes it must keep on 8 cores, and
   its junstim configuration failed on phase_margin_zm (see the Z_m section). Single runs timed on
   this machine with seven other simulations beside them (CPU seconds, `signoff sim` with one row's
   conditions): pulse 860 at tt, excursion 852, cutoff 380 a run (346 us of transient), stress 246,
   settle 93 a sample, startup 61, powerup 50, stb 44, swap 30, rout 15, discharge 147 at tt, trim
   about 8 a condition and 40 a search, watchdog 11. The watchdog cost most: each tick edge takes
   about 50 time steps (a 1 MHz tick on the watchdog alone: 1,099 steps in 10 us against 50 with
   tick held), and the channel takes about 40 ms a step. Time steps 30 ns slower at the tick edges
   and hold switches five times weaker did not change that count (1,096 and 1,132).
2. Kept:
   - The cosimulated benches run with trtol 3 instead of the 1 that XSPICE sets: the pulse bench at
     tt reads 5.254454 and 5.254362 nC against 5.254466 and 5.254360 nC, 0.149 against 0.152 pC
     net and 56.97 against 56.99 uA; the cutoff bench 2.777588 against 2.777638 nC; the excursion
     bench 5.98 against 6.00 nA. The stress bench takes trtol 3 too, with the same figures at fast
     (0.5585 V, 2.8035 V). The analog default of 7 was tried first, and in the full run (`make
     signoff`) it stopped the pulse, excursion and cutoff runs at slow at 18 to 19 us, when the
     floating shifters flip while the gate rails charge, and four stress samples in the second
     pulse, all with a time step too small; a larger Newton limit (itl4 40 and 100) did not help.
   - The excursion bench leaves the watchdog out: at tt its off-switch current, peak, net charge
     and swap charge moved by 0.03 nA, 0.1 mV, 0.003 pC and 0.001 pC from the run with the
     watchdog (that run with trtol 1, this one with 7), in a quarter of the time. The pulse bench lets
     the watchdog see tick and busy only for the row that no legal pulse trips it (at tt).
     cutoff_no_early_trip holds the same at every corner over ARM and 25 clocks of a phase.
   - The cutoff bench runs on the pulse bench's timeline, 116 us instead of 346 us: 5,865 time
     points instead of 7,623, with the same figures at tt.
   - The watchdog rows sweep VDDL and temperature but not VDD: at slow, 0 C and 1.08 V, VDD 3.0 and
     3.6 V gave the same figures in all ten runs.
   - The discharge bench takes the time constant from the decay over 80 us (103.6 us at tt)
     instead of waiting for 1/e; the stability sweeps start at 1 kHz.
   - stress_v_peak and powerup_hv_vmax run at fast alone beside the sampled rows at the worst
     conditions.
3. Tried and not kept:
   - A 200 ns step limit in the settle and startup benches (60 % of the time with the same figures
     in one run) stopped five of ten settle samples at slow with a time step too small at 17.5 us,
     where the floating shifters flip, and the startup bench at slow likewise at 18 us; 2 pF on
     the iref pin (settle), rshunt 1e12 and gmin 1e-11 (startup) did not help.
   - reltol 1e-3 stopped the stress bench at 14 us; 3e-4 ran it in 70 % of the time with the same
     figures but stopped the cutoff bench at 17 us.
   - The trim's conditions from an operating point with the 27 C solution as nodeset took 6.6 s
     against 7.3 s for the 20 us settle, both by gmin stepping.
   - Ten points a decade in the stability sweeps took as long as twenty: each ac analysis solves
     the operating point again by gmin stepping, which costs more than the sweep; noopiter changed
     nothing.
   - A 200 ns step in the watchdog bench took 11.3 s against 11.6 s.
4. With these, `make signoff` at commit d329c87 (the excursion rows then in both polarities at
   every corner) took 1478 s and 2.41 CPU hours in the working copy, and `.ci/run` on a clean
   clone of commit bc3b4e9 took 1315 s of wall time and 2.12 hours of CPU time (126 min 9 s user,
   1 min 13 s system), green.
