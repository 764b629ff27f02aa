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
   gives 10.9 to 11.1 us at tt but 12.8 and 13.0 us at slow for the n = 1 codes, against 12 us;
   every other case takes 3.7 to 8.6 us. Cause: with n = 1 only 1 uA of fold current moves y against
   the capacitance that the Z_m margin needs. Not fixed yet; the next attempt is a start-up boost of
   the fold current while the loop settles. The row is on the pending list.

## HV terminal pairs while en is low (rows pulse_hv_vmax, discharge_hv_vmax, excursion_hv_vmax)

1. The pulse bench read 3.00 V at slow, 3.30 V at tt and 3.60 V at fast. Cause: when en stops the
   bias of A_v, Z_m and out_guard, each PMOS feed into an NMOS diode, and the Z_m follower, is left off with about
   VDD across it. The bridge itself stays at or below 2.92 V. Not fixed yet; the planned fix is a
   cascode biased from vgl on each such copy. The rows are on the pending list.

## Electrode peak above VDD (excursion, row excursion_v_peak)

1. At 1 kOhm + 10 nF the lifted electrode reached VDD + 0.550 to 0.554 V against the 0.53 V the plan
   allows. The double layer holds 0.526 V; the rest is a kick at the bridge swap. Not analysed
   yet; the row is on the pending list.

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
