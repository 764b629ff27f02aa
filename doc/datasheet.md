# Junstim datasheet

Junstim is one biphasic current-stimulator channel for IHP SG13G2. It sinks I_stim = m·n·I_ref from
the electrode pair through an H-bridge, with m = 1 to 7 (mcode) and n = 1 to 15 (ncode), so 1 to
105 uA from the 1 uA reference. A phase sequencer on the 1.2 V rail runs each pulse from a 1 MHz
clock. Every figure below is a schematic simulation with estimated wire loads, run by `signoff`
on the bench named beside it; no layout is drawn yet and no figure comes from the model.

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

DATASHEET_TABLE

## Area

The core is not drawn yet, so no area is given. The kit MIM capacitors alone take about 0.026 mm²,
most of it the gate-rail reservoirs (21,000 um²), by adding up the drawn sizes in the netlists.
