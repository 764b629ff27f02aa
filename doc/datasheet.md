# Junstim datasheet

Junstim is one biphasic current-stimulator channel for an implant SoC on IHP SG13G2. It sinks
I_stim = m·n·I_ref from an electrode pair, with m = 1 to 7 (`mcode`) and n = 1 to 15 (`ncode`), so
1 to 105 uA from a 1 uA reference. An H-bridge reverses the current for the second phase, and a
shorting switch (SD) discharges the electrodes afterwards. The output is a double-loop current
source: amplifier A_v holds the drain of the mirror input M1 at the drain of the output M2, and the
error-current amplifier Z_m sets M1's current, so the output needs a single V_DS (Ngamkham, van
Dongen and Serdijn, "Biphasic Stimulator Circuit for a Wide Range of Electrode-Tissue Impedance
Dedicated to Cochlear Implants", Section II). A phase sequencer in standard cells on the 1.2 V rail
runs each pulse from a 1 MHz clock and refuses any pulse that would overcharge the double layer.

Every figure in this datasheet names its source. "Extracted" means a transistor simulation with the
drawn core extracted (capacitance only) and every other block on its schematic with estimated wire
loads. "Model" means the real-number model, whose parameters come from those transistor
simulations at the same corner. "Logic" means the Icarus testbench, and "routed" the sequencer after
the OpenROAD flow. The corners are tt (3.3 V, VDDL 1.2 V, 27 C), slow (ss, 3.0 V, VDDL 1.08 V, 0 C)
and fast (ff, 3.6 V, VDDL 1.32 V, 85 C).

## Operating conditions

| parameter | min | typ | max | unit |
| --- | --- | --- | --- | --- |
| VDD, current path and bridge | 3.0 | 3.3 | 3.6 | V |
| VDDL, logic and low-voltage devices | 1.08 | 1.2 | 1.32 | V |
| junction temperature | 0 | 27 | 85 | C |
| I_ref, drawn out of `iref` | | 1 | | uA |
| clock `clk` (the charge limit scales with 1 MHz / f_clk) | 0.98 | 1 | 1.02 | MHz |
| clock high and low time | 100 | | | ns |
| electrode series resistance | 1 | | 10 | kOhm |
| electrode double layer | 10 | | | nF |
| VDD slew at power-up, after VDDL and I_ref are present | | | 36 | mV/us |

Every timing figure assumes the 1 MHz clock. The charge limit counts in units of 1 uA for one
clock period. VDDL and the reference must be present before VDD rises (see Power-up).

## Pins

| pin | domain | direction | function |
| --- | --- | --- | --- |
| vdd, vddl, vss | supplies | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground and substrate |
| iref | VDDL | in | 1 uA drawn out of the pin by the reference, pin near 0.6 to 1.0 V |
| stim, ret | VDD | inout | stimulating and return electrode |
| clk | VDDL | in | 1 MHz clock |
| rst_n | VDDL | in | asynchronous reset, active low |
| start | VDDL | in | begin one pulse, sampled on the rising clock edge in IDLE |
| anodic_first | VDDL | in | first phase anodic at `stim` when high |
| ncode[3:0], mcode[2:0] | VDDL | in | amplitude n and m, registered at start |
| trim[4:0] | VDDL | in | static full-scale trim, 16 nominal |
| t_cath, t_ip, t_anod, t_dis [7:0] | VDDL | in | cathodic, interphase, anodic and discharge widths in clock periods, registered at start |
| busy | VDDL | out | pulse in progress |
| refused | VDDL | out | high for one clock when a start is refused |
| fault | VDDL | out | phase limit tripped; high until `rst_n` is low |

## Operation

### States and switches

A pulse starts with `start` while the channel is idle. The sequencer registers the codes and widths,
enables the current path for 16 clocks (ARM) so the loops can settle, runs the first phase, the
interphase and the second phase, and then shorts the electrodes for t_dis clocks (DIS) before it
returns to IDLE. With `anodic_first` low the first phase is cathodic at `stim`: the current flows
from `ret` through the load into `stim`.

| state | en | phase | HS1 | HS2 | LS1 | LS2 | SD |
| --- | --- | --- | --- | --- | --- | --- | --- |
| IDLE | 0 | 0 | on | on | off | off | on |
| ARM (16 clocks) | 1 | 0 | off | on | off | off | off |
| CATH (t_cath) | 1 | 1 | off | on | on | off | off |
| IP (t_ip, 0 acts as 1) | 1 | 0 | off | on | off | off | off |
| ANOD (t_anod) | 1 | 1 | on | off | off | on | off |
| DIS (t_dis, 0 skips it) | 0 | 0 | on | off | off | off | on |
| FAULT (until reset) | 0 | 0 | held | held | off | off | on |

Anodic-first exchanges the indices 1 and 2. The dump switch, which holds the sink node near VDD
minus a threshold, is on whenever LS1 and LS2 are both off. One electrode is tied to VDD through
its high side in every state, so no electrode floats while current flows.

### Timing of a pulse

Times are in clock periods T from the rising edge that accepts `start`, for cathodic-first (for
anodic-first, exchange the indices). The stimulus current follows `phase`, and the bridge moves
only on falling edges while `phase` is low, half a clock away from any current edge.

| time | event |
| --- | --- |
| 0 | `busy` and `en` rise (ARM) |
| T/2 | HS1 and SD open |
| 16T − T/2 | LS1 closes |
| 16T | `phase` rises, cathodic current starts |
| 16T + t_cath·T | `phase` falls, current stops |
| + T/2 | LS1 opens |
| 16T + (t_cath + t_ip)·T − T/2 | HS1 and LS2 close, HS2 opens |
| 16T + (t_cath + t_ip)·T | `phase` rises, anodic current starts |
| + t_anod·T | `phase` and `en` fall |
| + T/2 | LS2 opens, SD closes (DIS) |
| + t_dis·T | `busy` falls (IDLE), HS2 closes half a clock earlier |

The current rises and falls with a first-order time constant of about 6 ns at each `phase` edge
(model bench, every corner). The current path starts from `en` in 2.3 to 6.9 us at every code and
corner, well inside ARM (startup bench, extracted).

### Charge limit

The sequencer refuses a start, with one clock of `refused`, when:

- t_cath or t_anod is 0
- m·n·t_cath or m·n·t_anod exceeds 5250 units (5.25 nC at 1 uA and 1 MHz)
- the running charge is not zero
- fewer than 1024 clocks have passed since reset

The running charge books each phase's charge at its end, cathodic positive, with 8 fractional
bits. While SD is on (IDLE and DIS) it is credited with a decay of 1/256 of itself per clock, a 256
us time constant, and below one unit it falls by one fractional bit per clock until it reaches
zero. A balanced pulse (t_cath = t_anod) books exactly zero, so balanced pulses can follow each
other without a pause. After an unbalanced pulse the next start waits for the booked net charge to
decay: 2,586 clocks after a full-scale 50 against 1 pulse, 1,591 clocks after a net of 105 units.

A start must wait for zero because a load that decays faster than the credit loses its charge
while the books still hold it. Booked charge of one sign therefore cannot make room for a phase of
the other sign: the electrode would take both. This is what the limit guarantees for every load of
1 to 10 kOhm with a double layer C of 10 nF or more, at 1 uA and 1 MHz:

- Each phase delivers at most 5.25 nC.
- A load that decays at least as fast as the credit, (R + R_SD)·C ≤ 256 us with R_SD about
  0.4 kOhm, is back near zero at every start, so its double layer never holds more than one
  phase: 5.25 nC / C, 0.525 V at 10 nF. This covers 10 nF at every resistance up to 10 kOhm
  (104 us at 10 kOhm, 14 us at 1 kOhm).
- The booked charge never leaves ±5.25 nC and falls only by the credit, so the long-run average
  net current is at most 5.25 nC per 256 us, 20.5 uA. With the wait for zero, the worst pulse
  train reaches about 2 uA.
- A slower load keeps part of its charge when the books reach zero, so repeated unbalanced pulses
  build up on it. Its double-layer voltage stays below 5.25 nC / C + 20.5 uA × (R + R_SD).

The bounds scale with the full-scale gain and with 1 MHz / f_clk, because the limit counts clock
periods in units of I_ref: a clock 5 % slow, or a full scale 4 % high, gives the same percentage
more charge per phase.

The channel testbench runs seven pulse trains at full scale with the model, start held high for
24 ms after the hold-off, on 10 kOhm + 100 nF, 10 kOhm + 10 nF and 1 kOhm + 10 nF (logic):

| load | peak double-layer voltage | largest average net current | bound |
| --- | --- | --- | --- |
| 10 kOhm + 100 nF | 0.057 V | 2.15 uA | 0.266 V |
| 10 kOhm + 10 nF | 0.526 V | 2.15 uA | 0.536 V (one phase with 2 % gain error) |
| 1 kOhm + 10 nF | 0.526 V | 2.15 uA | 0.536 V (one phase with 2 % gain error) |

The trains are 50 clocks against 1 in both polarities (each pulse leaves almost its whole first
phase), 1 against 2 and 2 against 1 with 4 clocks of DIS, 1 against 16, and two that pump one sign
with small unbalanced pulses for 12 ms and then switch to full-scale pulses of the other sign. The
peak on 10 nF is one phase at the model's untrimmed full scale, 0.1 % above 105 uA. The average is
taken over the 24 ms window and counts the first pulse in full.

A reset clears the running charge but not the electrode. After a reset in mid-pulse, the 1024-clock
hold-off lets a 10 nF load discharge fully through SD, but a 100 nF load keeps about a third of its
charge. If your electrodes are that large, keep `start` low for 5·(R + R_SD)·C after a reset in
mid-pulse (5.2 ms for 10 kOhm and 100 nF).

## Phase limit

A phase ends only on a clock edge, so a clock that stops in mid-phase would leave the current on,
and a slow clock would stretch every phase. A clock watchdog (analog/watchdog.spice, on VDDL)
ends the phase instead. The sequencer toggles an internal signal, `tick`, on every rising clock
edge that it registers while `busy` is high, so the watchdog checks that the sequencer's own flops
advance, not merely that the pin toggles. Two timing capacitors take turns between tick edges:
one charges from a copy of I_ref while the other is held empty. A comparator trips when the
charging one passes a threshold set by a second copy of I_ref in an rppd resistor, so the trip
time T_trip = R·C·I_r/I_c does not depend on I_ref. The copies sit on P_ref's gate, which `en`
never gates, so the watchdog is biased in IDLE, DIS and FAULT and from the first clock of ARM.
While `busy` is low both capacitors are held empty, and a clock that you gate between pulses
never trips it.

Keep `clk` at 0.98 to 1.02 MHz, a period of at most 1.0204 us, with high and low times of at
least 100 ns. Every legal period is then shorter than the shortest T_trip.

When the watchdog trips while `busy` is high, it latches `fault`. While `fault` is high the
sequencer holds `phase`, `msw` and `en` low, both low sides off and SD and DUMP on, whatever the
clock does, and the high sides keep their pattern. The current stops first, at M2's source
switches, the low side opens on its slow edge and SD closes. Once the sequencer has sampled
`fault` with two flops it stays in FAULT with `busy` low and refuses every start with a pulse of
`refused`. Only `rst_n` low clears `fault` and FAULT, so a second phase never follows a cut first
phase, and the 1024-clock hold-off then applies as after any reset. The sequencer also runs a
second counter beside each state's count and treats any disagreement as a fault with the same
response, so a corrupted count cannot stretch a phase.

A reset in mid-phase takes the bridge out of the current path in the same order: the current
stops before the low side opens, and no electrode goes below ground.

| figure | value | basis |
| --- | --- | --- |
| T_trip after the last tick edge, tt, slow and fast, 0 and 85 C, VDDL 1.08 and 1.32 V, 5 samples, both capacitors, from zero bias (VDD reaches none of its devices: 3.0 and 3.6 V read the same figures at slow, 0 C) | 1.139 to 1.761 us | schematic, watchdog bench |
| T_trip at tt, same conditions | 1.390 to 1.465 us | schematic, watchdog bench |
| voltage a capacitor starts its ramp from, against V_th | 0.07 % at most | schematic, watchdog bench |
| supply current of the watchdog, tt | 1.5 uA | schematic, watchdog bench |
| clock stopped high after edge 25 of a full-scale cathodic phase of 50, 10 kOhm + 10 nF: charge until SD closes | 2.778 nC (tt), 2.798 nC (slow), 2.748 nC (fast), against 2.97 nC | extracted, cutoff bench |
| the same, double layer when SD has closed | 0.278 V (tt), 0.280 V (slow), 0.275 V (fast) | extracted, cutoff bench |
| the same, a trip before the clock stops (ARM and 25 clocks of the phase) | none at tt, slow and fast | extracted, cutoff bench |
| the same, last registered edge to SD closed | 1.56 us (tt), 1.87 us (slow), 1.28 us (fast) | extracted, cutoff bench |
| the same, fault to the current below 1 uA, and to the low side open | 35 and 199 ns (tt), 37 and 160 ns (slow), 38 ns and 1.38 us (fast) | extracted, cutoff bench |
| the same, largest HV terminal pair from 60 us | 2.746 V (tt), 2.815 V (slow), 2.804 V (fast) | extracted, cutoff bench |
| the same, clock stopped low, tt | 2.778 nC, `fault` raised | extracted, cutoff bench |
| `rst_n` low after edge 25 of the same phase, clock running: charge, lowest electrode, largest HV pair | 2.653 nC, 1.668 V, 2.746 V (tt); 2.646 nC, 1.370 V, 2.814 V (slow); 2.651 nC, 2.013 V, 2.804 V (fast) | extracted, cutoff bench (slow and fast run while designing, on the 346 us timeline and before the Z_m capacitor grew) |
| `rst_n` low, to the current below 1 uA and to the low side open | 35 and 202 ns (tt), 37 and 161 ns (slow), 39 ns and 1.51 us (fast) | extracted, cutoff bench (slow and fast run while designing, on the 346 us timeline and before the Z_m capacitor grew) |
| the same cut with the watchdog at its longest, 1.9 us, on the real-number model | 2.83 nC, 0.283 V | model, channel testbench |

The bound below takes T_trip,max = 1.9 us, the limit of the watchdog's row and 8 % above the
longest trip measured, for mismatch beyond five samples. It allows 0.3 us from a trip to the
current stopping, against the 35 to 38 ns measured. At fast the low side takes over a microsecond
to open, as it does at the end of every phase there, but the current has stopped long before and
SD has already closed.

For any code and widths that the charge limit accepts, and a full scale up to 4 % high
(109.2 uA):

- Clock stopped in a phase of t clocks: the phase ends within T_trip,max + 0.3 us of the last
  registered edge, so it delivers at most I·((t − 1)·T_clk + T_trip,max + 0.3 us), and no second
  phase follows. A full-scale phase of 50 clocks at the slowest legal clock delivers at most
  5.70 nC, 0.57 V on 10 nF.
- Clock slowed but not stopped: every period that does not trip the watchdog is at most
  T_trip,max, so each phase delivers at most 5.25 nC × 1.04 × T_trip,max / 1 us, 10.4 nC.

A clock between its legal range and T_trip is a fault outside the specification. The charge bound
above holds there, but the HV terminal pairs are not guaranteed within 3.0 V, and no bench covers
that case.

## Power-up

Bring up VDDL and the reference first. The bridge's gate rails, which keep every HV device within
3.0 V, are biased from I_ref and charge their reservoirs in about 50 us. Then ramp VDD from 0 V to
its final value in 100 us or more (36 mV/us at most), with the sequencer in reset, so the rails
follow it. The
power-up bench does exactly this, and the largest HV terminal pair from 0 us reads 2.803 V at fast,
and at most 2.853 V with slow devices at 85 C and 2.765 V with fast devices at 0 C, both at VDD
3.6 V with five mismatch samples, against 3.0 V (extracted, CI run of commit bc3b4e9).
A faster VDD ramp, or VDD before VDDL, puts up to VDD across the HV switches for tens of
microseconds while the rails charge: at fast the bench reads 3.54 V with a 2 us ramp, 3.28 V with
10 us, 3.05 V with 20 us and 2.94 V with 30 us (extracted, runs while designing).

The condition is a slew, not a duration: VDD must rise no faster than 36 mV/us (3.6 V in 100 us)
at every level, because the low rail vgl follows VDD only through a small diode. A VDD that jumps
to 3.3 V and then creeps to 3.6 V breaks it although it takes 100 us. After any dip of VDD below
3.0 V, hold the sequencer in reset and let VDD rise again at that slew, since vgl discharges in
about 12 us while VDD is low. Keep VDDL and the reference present whenever VDD is up, and remove VDD
first at power-down: the gate rails lose their bias without them. Only the linear ramp from 0 V
has been simulated; the dip and the loss of VDDL are conditions, not results.

## Trim procedure

The full-scale gain is trimmed once per die, at 27 C, VDD 3.3 V and VDDL 1.2 V, with the 5-bit
`trim` code k. The reference current is split into a fixed 84 % and binary-weighted parts of 1, 2,
4, 8 and 16 %, so the gain is 0.84 + 0.01·k against code 16 (model: −15.99 % at code 0 and +14.99 % at
code 31, at tt).

1. Power the channel up as above and supply it from the SoC's own 1 uA reference, the one it will
   run from.
2. Connect a 0.1 % resistor of 17.4 kOhm between `stim` and `ret`, so the sink sits near 1.5 V at
   full scale, where the full-scale current is defined. Set mcode = 7, ncode = 15, anodic_first
   low, t_cath = 50, t_ip = 1, t_anod = 50 and t_dis = 1, and start a pulse. In the cathodic phase
   HS2 holds `ret` at VDD and LS1 connects `stim` to the sink.
3. Measure the voltage across the resistor from 10 us after `phase` rises to its fall and divide
   by the resistance. The current settles within a microsecond of the edge, and the output
   resistance of 10.5 MOhm or more makes the exact sink voltage matter by less than 0.1 %.
4. Start from k = 0. For each bit from trim[4] down to trim[0], set the bit and measure; keep the
   bit if the current is at or below 105 uA (105·I_ref), clear it otherwise.
5. Measure the code found and the next one up, and keep whichever lies nearer 105 uA (the lower one
   on a tie).
6. Store k in the SoC's non-volatile memory; `trim` is static from then on.

Seven pulses suffice. `make trim` runs the same search on the transistors (tools/trim.py),
and the trim bench repeats it for every corner and mismatch sample before it measures at the run's
own corner, temperature and supplies.

| full-scale error against 105·I_ref | mean | sigma | worst | basis |
| --- | --- | --- | --- | --- |
| untrimmed (code 16), slow, 3.0 V, 30 mismatch samples | −0.48 % | 1.23 % | −2.41 % | extracted, CI run of commit bc3b4e9 |
| trimmed once at 27 C and 3.3 V, then at 0 and 85 C, 3.0 and 3.6 V, VDDL 1.08 and 1.32 V; tt, slow and fast, 5 samples each | −0.14 % | 0.33 % | −0.82 % | extracted, CI run of commit bc3b4e9 |

The trimmed error is what the one trim leaves over temperature and supplies. The step of 1 % leaves
at most 0.5 % at trim, and the drift over temperature and supply makes up the rest.

## Characteristics

Every row of the specification and the project, from a run of `.ci/run` on a clean clone of
commit bc3b4e9 (`signoff run signoff/junstim.toml`; the README names its times). "Worst" is the
figure nearest its limit over every corner, sample and condition that the row names, and the range
spans them all.

| row | limit | worst (where) | range | basis | status |
| --- | --- | --- | --- | --- | --- |
| full-scale error against 105 I_ref after one trim at 27 C and 3.3 V, every corner, temperature and supply | ≥ -4, ≤ 4 % | -0.8205 % (fast temp=85 vdd=3.0 vddl=1.08 sample 5) | -0.8205 to 0.6855 | extracted core, other blocks schematic | met |
| untrimmed full-scale 3-sigma mismatch error at the slow corner and 3.0 V | ≤ 12 % | 3.211861 % (slow, 3sigma of 30 samples) | -4.1672 to 3.2119 | extracted core, other blocks schematic | met |
| full scale into 10 kOhm + 10 nF for 50 us, largest deviation from the settled current, every mismatch sample | ≤ 1 % | 0.006738109 % (slow sample 7) | 0.0044412 to 0.0067381 | extracted core, other blocks schematic | met |
| full scale, sink node from 0.3 V to 2.5 V | ≥ 4 MOhm | 10.57212 MOhm (fast) | 10.572 to 16.234 | extracted core, other blocks schematic | met |
| net charge after one full-scale pulse into 10 kOhm + 10 nF (50/10/50 us) before passive discharge, of 5.25 nC | ≤ 0.1 % | 0.007458507 % (fast) | 0.0020959 to 0.0074585 | extracted core, other blocks schematic | met |
| worst phase charge of a full-scale pulse against 5.25 nC, whole channel with its sequencer, typical alone | ≤ 2 % | 0.0848381 % (tt) |  | extracted core, other blocks schematic | met |
| worst phase charge of a full-scale pulse against 5.25 nC, whole channel with its sequencer, every corner | ≤ 4 % | 0.2564952 % (slow) | 0.040438 to 0.2565 | extracted core, other blocks schematic | met |
| current from both rails excluding the delivered stimulus, full scale | ≤ 60 uA | 56.96591 uA (tt) |  | extracted core, other blocks schematic | met |
| loop of amplifier A_v and the regulating device, 1 and 10 kOhm, codes 1 to 105 | ≥ 55 deg | 65.0106 deg (fast mcode=1 ncode=1 rload=1000) | 65.011 to 70.848 | extracted core, other blocks schematic | met |
| error-current loop, 1 and 10 kOhm, codes 1 to 105 | ≥ 55 deg | 60.371 deg (fast mcode=7 ncode=1 rload=10000) | 60.371 to 108.16 | extracted core, other blocks schematic | met |
| from enable to within 1 % of the final output current | ≤ 12 us | 8.9794 us (slow mcode=7 ncode=15) | 3.8263 to 8.9794 | extracted core, other blocks schematic | met |
| full-scale current of the real-number model against the transistors | ≤ 1 % | 0.0906 % (fast) | 0.0371 to 0.0906 | model, parameters from the extracted core | met |
| self-checking sequencer bench around the model | ≤ 0 | 0 (tt) |  | logic | met |
| unknown outputs after reset in Icarus | ≤ 0 | 0 (tt) |  | logic | met |
| setup slack, routed sequencer, slow corner, 5 % derate | ≥ 0 ns | 298.52 ns (tt) |  | routed sequencer | met |
| setup slack, routed sequencer, fast corner, 5 % derate | ≥ 0 ns | 299.227 ns (tt) |  | routed sequencer | met |
| hold slack, routed sequencer, slow corner, 5 % derate | ≥ 0 ns | 0.337 ns (tt) |  | routed sequencer | met |
| hold slack, routed sequencer, fast corner, 5 % derate | ≥ 0 ns | 0.109 ns (tt) |  | routed sequencer | met |
| routed sequencer, detailed-route violations | ≤ 0 | 0 (tt) |  | routed sequencer | met |
| lowest electrode voltage during a full-scale pulse, no node below ground | ≥ 0 V | 0.8818624 V (slow) | 0.88186 to 1.0953 | extracted core, other blocks schematic | met |
| peak electrode voltage above VDD, 10 kOhm + 10 nF, full scale | ≤ 0.53 V | 0.5269478 V (slow) | 0.51923 to 0.52695 | extracted core, other blocks schematic | met |
| off high side and SD current from the swap while the electrode is above VDD, 1 kOhm + 10 nF, full scale, cathodic-first | ≤ 10 nA | 6.323198 nA (fast anodic=0) | 5.9178 to 6.3232 | extracted core, other blocks schematic | met |
| off high side and SD current from the swap while the electrode is above VDD, 1 kOhm + 10 nF, full scale, anodic-first | ≤ 10 nA | 6.323198 nA (fast anodic=1) |  | extracted core, other blocks schematic | met |
| peak electrode voltage above VDD, 1 kOhm + 10 nF, full scale, cathodic-first | ≤ 0.53 V | 0.5249561 V (tt anodic=0) | 0.52402 to 0.52496 | extracted core, other blocks schematic | met |
| peak electrode voltage above VDD, 1 kOhm + 10 nF, full scale, anodic-first | ≤ 0.53 V | 0.5243638 V (fast anodic=1) |  | extracted core, other blocks schematic | met |
| net charge before passive discharge, 1 kOhm + 10 nF, full scale, cathodic-first | ≤ 0.1 % | 0.007587187 % (fast anodic=0) | 0.0015774 to 0.0075872 | extracted core, other blocks schematic | met |
| net charge before passive discharge, 1 kOhm + 10 nF, full scale, anodic-first | ≤ 0.1 % | 0.007587065 % (fast anodic=1) |  | extracted core, other blocks schematic | met |
| time constant of passive discharge through SD in DIS, 10 kOhm + 10 nF with 0.56 V left, both polarities | ≤ 200 us | 104.0895 us (slow) | 103.32 to 104.09 | extracted core, other blocks schematic | met |
| loop of the current-path supply regulator, 1 and 10 kOhm, codes 1 to 105 | ≥ 55 deg | 64.5553 deg (fast mcode=7 ncode=1 rload=1000) | 64.555 to 81.553 | extracted core, other blocks schematic | met |
| control case: with the plain 10 nF and no DC path the operating-point check must fail | ≤ 0 | 0 (tt dlpath=0) | 0 to 0 | extracted core, other blocks schematic | met |
| time from the phase edge until the current stays within 1 % of its settled value, before the hold window of hold_in_phase starts at 2 us | ≤ 2 us | 0.94589 us (slow sample 4) | 0.91404 to 0.94589 | extracted core, other blocks schematic | met |
| largest HV terminal-pair voltage from IDLE through both polarities at the largest legal double layer and DIS with a whole phase left | ≤ 3 V | 2.8035 V (fast) |  | extracted core, other blocks schematic | met |
| as stress_hv_vmax, slow devices at 85 C, VDD 3.6 V, VDDL 1.32 V, every mismatch sample | ≤ 3 V | 2.8705 V (slow temp=85 vdd=3.6 vddl=1.32 sample 4) | 2.8519 to 2.8705 | extracted core, other blocks schematic | met |
| as stress_hv_vmax, fast devices at 0 C, VDD 3.6 V, VDDL 1.32 V, every mismatch sample | ≤ 3 V | 2.7655 V (fast temp=0 vdd=3.6 vddl=1.32 sample 5) | 2.7624 to 2.7655 | extracted core, other blocks schematic | met |
| largest HV terminal-pair voltage from 0 us, VDDL first, then VDD from 0 V over 100 us, channel idle | ≤ 3 V | 2.8032 V (fast) |  | extracted core, other blocks schematic | met |
| as powerup_hv_vmax, slow devices at 85 C, VDD 3.6 V, VDDL 1.32 V, every mismatch sample | ≤ 3 V | 2.8525 V (slow temp=85 vdd=3.6 vddl=1.32 sample 4) | 2.8378 to 2.8525 | extracted core, other blocks schematic | met |
| as powerup_hv_vmax, fast devices at 0 C, VDD 3.6 V, VDDL 1.32 V, every mismatch sample | ≤ 3 V | 2.7653 V (fast temp=0 vdd=3.6 vddl=1.32 sample 5) | 2.7622 to 2.7653 | extracted core, other blocks schematic | met |
| peak electrode voltage above VDD in the stress bench, the largest legal double layer (0.557 V) at 1 kOhm | ≤ 0.6 V | 0.558515 V (fast) |  | extracted core, other blocks schematic | met |
| break before make at the swap: outgoing high side off before the incoming one turns on | ≥ 10 ns | 44.91 ns (fast temp=85 vdd=3.6) | 44.91 to 82.93 | bridge and its rails, schematic | met |
| charge through the off high sides and SD from the swap to the end of the second phase, 1 kOhm + 10 nF, cathodic-first | ≤ 1 pC | 0.2177491 pC (fast anodic=0) | 0.2092 to 0.21775 | extracted core, other blocks schematic | met |
| charge through the off high sides and SD from the swap to the end of the second phase, 1 kOhm + 10 nF, anodic-first | ≤ 1 pC | 0.2177491 pC (fast anodic=1) |  | extracted core, other blocks schematic | met |
| largest DNL of the n-DAC in the model, m = 7, from each bit's weight measured alone | ≤ 0.5 LSB | 0.0015 LSB (tt) |  | model, parameters from the extracted core | met |
| largest DNL of the m-DAC in the model, n = 15, from each bit's weight measured alone | ≤ 0.5 LSB | 0 LSB (tt) |  | model, parameters from the extracted core | met |
| worst disagreement of the real-number model with the transistors at points it was not fitted on: full scale at trim 16, 0 and 31 and with the sink at 0.3 and 1.0 V, and one full-scale phase charge into 10 kOhm + 10 nF through the bridge | ≤ 1 % | 0.1059 % (fast) | 0.0423 to 0.1059 | model, parameters from the extracted core | met |
| watchdog trip after the last tick edge, each timing capacitor, from zero bias; above the slowest legal clock period of 1.0204 us | ≥ 1.05 us | 1.13861 us (fast temp=0 vddl=1.32 sample 3) | 1.1386 to 1.7612 | watchdog and I_ref mirror, schematic | met |
| watchdog trip after the last tick edge, each timing capacitor, the T_trip,max of the datasheet's charge bound | ≤ 1.9 us | 1.76123 us (slow temp=85 vddl=1.08 sample 1) | 1.1386 to 1.7612 | watchdog and I_ref mirror, schematic | met |
| watchdog trips while tick runs at the slowest legal clock period, 1.0204 us, from zero bias and settled | ≤ 0 | 0 (tt temp=0 vddl=1.08 sample 1) | 0 to 0 | watchdog and I_ref mirror, schematic | met |
| voltage a timing capacitor starts its ramp from, against V_th | ≤ 1 % | 0.06639486 % (fast temp=85 vddl=1.08 sample 3) | 0.03749 to 0.066395 | watchdog and I_ref mirror, schematic | met |
| clock stopped high after edge 25 of a full-scale cathodic phase, 10 kOhm + 10 nF: charge until SD closes, of 109.2 uA x (25 us + T_trip,max + 0.3 us) | ≤ 2.97 nC | 2.798008 nC (slow) | 2.7474 to 2.798 | extracted core, other blocks schematic | met |
| clock stopped high in a full-scale cathodic phase: fault raised | ≥ 1 | 1 (tt) | 1 to 1 | extracted core, other blocks schematic | met |
| largest HV terminal-pair voltage through the phase, its cut and SD closing, clock stopped high | ≤ 3 V | 2.8148 V (slow) | 2.7459 to 2.8148 | extracted core, other blocks schematic | met |
| as cutoff_charge with the clock stopped low | ≤ 2.97 nC | 2.777587 nC (tt stop=0) |  | extracted core, other blocks schematic | met |
| clock stopped low in a full-scale cathodic phase: fault raised | ≥ 1 | 1 (tt stop=0) |  | extracted core, other blocks schematic | met |
| rst_n low after edge 25 of a full-scale cathodic phase, clock running: lowest electrode voltage | ≥ 0 V | 1.668299 V (tt reset=1) |  | extracted core, other blocks schematic | met |
| rst_n low after edge 25 of a full-scale cathodic phase, clock running: largest HV terminal-pair voltage | ≤ 3 V | 2.7456 V (tt reset=1) |  | extracted core, other blocks schematic | met |
| watchdog trips during a legal full-scale pulse, the watchdog watching tick and busy | ≤ 0 | 0 (tt wd=1) |  | extracted core, other blocks schematic | met |
| watchdog trips before the clock stops: ARM and 25 clocks of a full-scale cathodic phase, whole channel | ≤ 0 | 0 (tt) | 0 to 0 | extracted core, other blocks schematic | met |
| full scale, sink node from 0.2 V to 2.5 V | ≥ 4 MOhm | 1.651809 MOhm (fast) | 1.6518 to 3.9691 | extracted core, other blocks schematic | missed (stretch) |
| net charge, stretch | ≤ 0.03 % | 0.007458507 % (fast) | 0.0020959 to 0.0074585 | extracted core, other blocks schematic | met (stretch) |

### Charge at the lowest code and at full scale

A fixed charge at each switch edge weighs most at the lowest code. The pulse bench runs the whole
channel with its sequencer into 10 kOhm + 10 nF, 50/10/50/20 us, and measures both phase charges and
the charge left on the double layer before SD closes (extracted). The full-scale line is the CI
run of commit bc3b4e9; the lowest code is `make lowcode` (tt) on the same design, the same bench
with m = n = 1, and the same command at slow and fast (`signoff sim signoff/junstim.toml pulse
--corner CORNER --at mcode=1 --at ncode=1 --at wd=0`), which CI leaves out for time. At full scale
the CI rows read 0.11 pC at slow and 0.39 pC at fast.

| code | corner | cathodic | anodic | worst phase error | net charge |
| --- | --- | --- | --- | --- | --- |
| m = n = 1 (50 pC) | tt | 50.66 pC | 50.47 pC | 1.33 % | 0.24 pC (0.47 % of a phase) |
| m = n = 1 (50 pC) | slow | 50.43 pC | 50.26 pC | 0.86 % | 0.22 pC (0.43 % of a phase) |
| m = n = 1 (50 pC) | fast | 51.84 pC | 51.41 pC | 3.69 % | 0.48 pC (0.96 % of a phase) |
| m = 7, n = 15 (5.25 nC) | tt | 5.2545 nC | 5.2544 nC | 0.08 % | 0.15 pC (0.0028 % of a phase) |

At both codes and every corner the net charge stays under 0.5 pC, inside the 1 pC per pulse that
the design holds and far inside the 5.25 pC that the specification allows at full scale. At the
lowest code it is about half a percent of a phase at tt and slow and 1 % at fast, a charge of the
switch edges that the first phase collects. The lowest code's phase error at fast is the untrimmed
gain at code 1 (the leakage of the switched-off units adds to one unit's current there).

### Linearity

The real-number model gives the linearity of every m·n product and every trim code at tt, slow
and fast; doc/linearity.md holds the record, made by `make linearity`. Its parameters are the
weight of each DAC bit measured on its own, the leakage of the switched-off units, the trim steps,
the output resistance, the compliance and the time constants at the phase edges. Mismatch is not
in the record, so it shows the systematic part only. Over the three corners the largest DNL is 0.003 LSB for
the n-DAC and below 0.0001 LSB for the m-DAC, and the largest product INL is 0.08 LSB, at fast,
where the leakage of the switched-off n-DAC units lifts the lowest codes. One trim step is 0.98 to
1.07 % of full scale at every code and corner.

![Trim transfer and product INL, model](linearity.png)

## Real-number model

model/junstim_model.sv is a SystemVerilog model of the channel for SoC simulation. It takes the
same controls as the analog channel (the sequencer's outputs, `trim`, I_ref and VDD as reals) and
gives the electrode current `i_stim` (amperes out of `stim`, negative while `stim` is the cathode),
the sink current and voltage, and the double-layer voltage of a series R and C load that you set
with its parameters R_LOAD and C_DL. Its equations are:

- I_set = I_ref · g_unit · (1 + Σ (k_b − k_b,16)·s_b) · (n_off + Σ n_b·w_n,b) · Σ m_b·w_m,b + I_leak
- above the saturation voltage V_sat, I = I_set · (1 + λ·(V_sink − 1.5 V)); below it, the current
  falls in proportion to V_sink
- the sink voltage is VDD ∓ V_dl minus I times the path resistance, solved with the law above
- the current follows I_set with a first-order time constant at each `phase` edge
- SD and the high sides discharge the double layer through R_LOAD plus the switch resistance

The parameter file is written by the model bench of `signoff` at each corner; model/typical.params
is the typical one, generated by `make linearity`. Pass a file with
`+junstim_parameters=FILE`.

### Agreement with the transistors

At each corner the model bench simulates the current sink, with the core extracted from its
layout, and the bridge with its level shifters and gate rails on their schematics. It takes the
parameters from one set of points and then compares the model with the transistors at
points that the fit does not use. The fit uses:

- full scale at trim codes 16, 17, 18, 20, 24 and 4 (bit 4's step is taken between codes 4 and 20)
- each DAC bit on its own, bits 0 and 1 of each DAC together, and one unit (n = m = 1)
- a DC sweep of the sink at full scale, with λ from 0.5 and 2.5 V and V_sat from the points below
  0.3 V
- a step of `phase` with the sink held at 1.5 V, for the time constants
- two copies of the bridge with their controls at DC levels, for the switch resistances: HS2 and
  LS1 carry about 105 uA into 1.5 V as in a cathodic phase, HS1 and SD the same as in DIS

The compared points are full scale at trim 16, 0 and 31 with the sink at 1.5 V, full scale with
the sink at 0.3 and 1.0 V, and the charge of one cathodic phase at m = 7, n = 15 (50 us at 1 MHz)
into 10 kOhm + 10 nF through the bridge. For the phase, the sink and the bridge power up in the
datasheet's order and run IDLE, ARM and the phase with the sequencer's timing from PWL sources
through 1 kOhm, and the charge is taken from one clock before the phase to the middle of the
interphase, as in the pulse bench. The model runs the same schedule. The table gives the
disagreement of the model in percent of the transistors' value, from `signoff sim
signoff/junstim.toml model --corner CORNER` as `.ci/run` ran it at commit bc3b4e9 (extracted core,
other blocks on their schematics). Row model_agreement holds the first line to 1 %, and row
model_agreement_law holds the worst line to 1 %.

| compared point | tt | slow | fast |
| --- | --- | --- | --- |
| full scale, trim 16, sink at 1.5 V | 0.049 % | 0.037 % | 0.091 % |
| full scale, trim 0 | 0.050 % | 0.038 % | 0.089 % |
| full scale, trim 31 | 0.050 % | 0.038 % | 0.090 % |
| full scale, sink at 0.3 V | 0.052 % | 0.042 % | 0.094 % |
| full scale, sink at 1.0 V | 0.047 % | 0.035 % | 0.094 % |
| phase charge into 10 kOhm + 10 nF | 0.040 % | 0.033 % | 0.106 % |
| worst (row model_agreement_law) | 0.052 % | 0.042 % | 0.106 % |

The transistors deliver 5.2557 nC in that phase at tt, 5.2371 nC at slow and 5.2504 nC at fast.
The bench measures these switch resistances and the model uses them:

| switch | tt | slow | fast |
| --- | --- | --- | --- |
| high side (HS2, two PMOS in series) | 125 Ohm | 159 Ohm | 122 Ohm |
| low side (LS1), source at 1.5 V | 146 Ohm | 134 Ohm | 180 Ohm |
| SD | 313 Ohm | 394 Ohm | 307 Ohm |

The high side's gate settles slowly in its on state, so a high side that has been on only since
a fast power-up reads about 10 % more. The bench prints each compared point as a figure
(agree_trim_0_pct and the like) beside fs_agree_pct and worst_agree_pct. It takes 130 to 160 s
of CPU a corner, and up to 200 s on a machine running more simulations than it has cores.

## Area

| block | MOS gate area | MIM and resistor area | area | basis |
| --- | --- | --- | --- | --- |
| current-copy core (n-DAC and m-DAC arrays, M3, A_v) | 5,595 um² | 400 um² | 35,247 um² (240 um × 147 um) | drawn, DRC and LVS clean |
| I_ref mirror, trim and bias copies | 2,062 um² | 0 | about 10,300 um² | estimate |
| error-current amplifier Z_m | 106 um² | 5,167 um² | about 5,700 um² | estimate |
| output guard and keeper | 104 um² | 100 um² | about 600 um² | estimate |
| current-path supply regulator and its reference | 219 um² | 14,800 um² | about 15,900 um² | estimate |
| H-bridge, level shifters and gate rails | 992 um² | 21,769 um² | about 26,700 um² | estimate |
| clock watchdog | 839 um² | 2,104 um² | about 6,300 um² | estimate |
| analog total | | | about 101,000 um² | |
| sequencer | | | 101,600 um² die (319 um × 319 um), 29,988 um² of cells | routed |

The analog blocks other than the core are not drawn. Their gate area (W·L of every MOS device) and
the body of every MIM capacitor and resistor come from the netlists (tools/block_area.py). The
drawn core takes about 6 times its own gate and capacitor area, and took 5 times before its
returns were given straps of their own. Each estimate is 5 times the gate area plus the MIM and
resistor bodies, which dominate the regulator and the gate rails. The core's area is the one that
`signoff run signoff/core.toml` reports at commit 56e2f67. The
sequencer was placed at 38 % utilisation by the flow (`make flow`, run while designing; CI runs the
same script). Its cells are dominated by the start test, which multiplies m·n by both widths within
one clock, and by the 22-bit running charge with its decay; a serial test over a few clocks would
take a fraction of that area.

![Drawn core](core_layout.png)

The core as drawn by layout/core.tcl at commit 56e2f67 (`make layout_png`).

## Full-scale pulse

![Full-scale pulse](pulse.png)

Electrode current and voltages of the full-scale pulse at tt, 10 kOhm + 10 nF, made by `make pulse`
(extracted).

## Known limitations

- The supply current reads 56.97 uA at tt against a design aim of 50 uA (the limit is 60 uA): the
  gate rails' feed, the regulator's reference and the watchdog add to the plan's budget.
- The sink-side low switch works as a cascode while its electrode is above VDD, and at 1 kOhm its
  impact ionization passes about 0.1 to 0.2 pC from the electrode to the substrate in the second
  phase (`isub_pc` of the excursion bench); the net-charge rows include it.
- A clock between its legal range and T_trip is caught only by the charge bound of the phase
  limit; the HV terminal pairs are not held within 3.0 V in that case.
- The watchdog and every block but the core are not drawn, and their figures come from their
  schematics.
- The output resistance with the sink at 0.2 V misses the stretch row of 4 MOhm at fast.
- ngspice gives no noise in transient, and no noise figure is given.
