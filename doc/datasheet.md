# Junstim datasheet

Junstim is one biphasic current-stimulator channel for IHP SG13G2. It sinks I_stim = m·n·I_ref from
the electrode pair through an H-bridge, with m = 1 to 7 (mcode) and n = 1 to 15 (ncode), so 1 to
105 uA from the 1 uA reference. A phase sequencer on the 1.2 V rail runs each pulse from a 1 MHz
clock. Every figure below is a schematic simulation with estimated wire loads from the first cut
of the channel, run by `signoff` on the bench named beside it. The channel has since changed (a
regulated supply for the current path, a 1 to 2 fold, a drawn core), so for current figures use the
results table of the README, which names the run behind each one.

## Operation

A pulse starts with `start` while the channel is idle. The sequencer registers the codes and widths,
enables the current path for 16 clocks (ARM), runs the first phase, the interphase, the second
phase, and then shorts the electrodes (DIS) before it returns to IDLE. With `anodic_first` low the
first phase is cathodic: current flows from `ret` through the load into `stim`.

| state | en | phase | HS1 | HS2 | LS1 | LS2 | SD |
| --- | --- | --- | --- | --- | --- | --- | --- |
| IDLE | 0 | 0 | on | on | off | off | on |
| ARM (16 clocks) | 1 | 0 | off | on | off | off | off |
| CATH (t_cath) | 1 | 1 | off | on | on | off | off |
| IP (t_ip, 0 acts as 1) | 1 | 0 | off | on | off | off | off |
| ANOD (t_anod) | 1 | 1 | on | off | off | on | off |
| DIS (t_dis) | 0 | 0 | on | off | off | off | on |

Anodic-first exchanges the indices 1 and 2. DUMP is on whenever LS1 and LS2 are both off. The
`phase` edges fall on rising clock edges, and the bridge changes only on falling edges while
`phase` is low, so it never switches while stimulus current flows.

A start is refused, with one clock of `refused`, when:

- t_cath or t_anod is 0
- m·n·t_cath or m·n·t_anod exceeds 5250 (5.25 nC at 1 uA and 1 MHz)
- the running charge of the double layer would leave ±5250 after the first or the second phase
- fewer than 1024 clocks have passed since reset

The running charge counts each phase's charge, cathodic positive, with 8 fractional bits. While SD
is on it decays by 1/256 of itself each clock, a 256 us time constant, which the slowest specified
load (10 kOhm + R_SD with 10 nF) beats. Note that a reset clears it, and the 1024-clock hold-off lets
a charge left by a reset in mid-pulse decay through SD first.

## Trim procedure

The full-scale gain is trimmed once, at 27 C and 3.3 V, with the 5-bit `trim` code (k = 0 to 31,
gain 0.84 + 0.01·k, 16 nominal):

1. Set mcode = 7, ncode = 15, hold the channel in a phase, and hold `sink` near 1.5 V.
2. Start from k = 0. For each bit from trim[4] down to trim[0], set the bit and measure the sink
   current; keep the bit if the current is at or below 105·I_ref, clear it otherwise.
3. Measure the code found and the next one up, and keep whichever lies nearer 105·I_ref.
4. Store k; it is static from then on.

`make trim` runs this search in simulation (tools/trim.py), and the trim bench repeats it for every
corner and mismatch sample before it measures at the run's corner.

## Characteristics

Schematic simulations with estimated wire loads, at the corners tt (3.3 V, 27 C), slow (ss, 3.0 V,
0 C) and fast (ff, 3.6 V, 85 C), from the CI run of `signoff run signoff/junstim.toml`; a figure
marked (sim) comes from `signoff sim` of that bench at tt without mismatch, run while designing.
Minimum and maximum are over those corners and the runs of each bench.

| parameter | condition | min | typ (tt) | max | unit | bench |
| --- | --- | --- | --- | --- | --- | --- |
| full-scale current | mcode 7, ncode 15, trim 16, sink at 1.5 V | | 105.02 (sim) | | uA | fs |
| trim range | I_t against I_ref at k = 0 and k = 31 | | 0.843 and 1.154 (sim) | | | block1 |
| untrimmed full-scale error, 3 sigma | slow, 3.0 V, 30 samples | | | 2.77 | % | fs |
| trimmed full-scale error | one trim at 27 C, 3.3 V; 0 and 85 C, 3.0 and 3.6 V, VDDL 1.08 and 1.32 V, 5 samples | -0.49 | | +0.85 | % | trim |
| output resistance | sink 0.3 to 2.5 V, full scale | 5.1 | 5.9 | | MOhm | rout |
| output resistance | sink 0.2 to 2.5 V, full scale | 0.59 | 1.1 | | MOhm | rout |
| current held in a 50 us phase | 10 kOhm + 10 nF, slow, 10 samples | | | 0.025 | % | settle |
| phase charge error | full scale, 50/10/50 us, 10 kOhm + 10 nF | 0.18 | 0.18 | 0.23 | % | pulse |
| net charge before discharge | same pulse | 0.0097 | 0.0097 | 0.0101 | % of 5.25 nC | pulse |
| net charge before discharge | 1 kOhm + 10 nF, both polarities | 0.0065 | | 0.0101 | % of 5.25 nC | excursion |
| lowest electrode voltage | full-scale pulse, 10 kOhm | 0.86 | 0.97 | | V | pulse |
| electrode peak above VDD | 1 kOhm + 10 nF | 0.550 | | 0.554 | V | excursion |
| off high side and SD current | electrode above VDD, 1 kOhm | | 0.37 | 3.96 | nA | excursion |
| supply current less the stimulus | full scale, ARM to end of DIS, largest 1 us mean | | 59.8 | | uA | pulse |
| phase margin, A_v loop | codes 1 to 105, 1 and 10 kOhm | 68 | 70 | | deg | stb |
| phase margin, Z_m loop | codes 1 to 105, 1 and 10 kOhm | 59 | 75 | | deg | stb |
| start-up, enable to 1 % | codes 1, 7, 15 and 105 | 3.7 | 4.1 to 11.1 | 13.0 | us | startup |
| passive discharge time constant | DIS, 10 kOhm + 10 nF, both polarities | 103 | 103 | 108 | us | discharge |
| largest HV terminal pair | IDLE through the pulse and DIS | 3.00 | 3.30 | 3.60 | V | pulse |

The start-up time of the n = 1 codes at slow, the electrode peak at 1 kOhm and the largest HV
terminal pair are not met yet. They stand in signoff/pending with their causes, and doc/failures.md
has the attempts. The largest pair comes from bias copies in the current sink while `en` is low;
the bridge keeps its own devices at or below 2.92 V (bench bridge, tt, slow and fast, run while it
was designed). ngspice gives no noise in transient, and no noise figure is given here.


## Area

The core is not drawn yet, so no area is given. The kit MIM capacitors alone take about 0.026 mm²,
most of it the gate-rail reservoirs (21,000 um²), by adding up the drawn sizes in the netlists.
