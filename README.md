# Junstim

Junstim is one biphasic current-stimulator channel for an implant SoC on IHP SG13G2. It sinks
I_stim = m·n·I_ref (1 to 105 uA with the 1 uA bench reference) from an electrode pair, reverses the
current through an H-bridge for the second phase, and shorts the electrodes afterwards. It runs from a
3.0 to 3.6 V analog supply, with the SoC's 1.2 V rail (1.08 to 1.32 V) for the logic and the
low-voltage devices, over 0 to 85 C. The electrode load is 1 to 10 kOhm in series with a double layer
of at least 10 nF.

The output is a double-loop negative-feedback current source (Ngamkham, van Dongen and Serdijn,
"Biphasic Stimulator Circuit for a Wide Range of Electrode-Tissue Impedance Dedicated to Cochlear
Implants", Section II). Amplifier A_v holds the drain of the mirror input M1 at the drain of the
output M2, and the error-current amplifier Z_m sets M1's current, so the output needs a single V_DS.

## Block diagram

```
            trim[4:0]         ncode[3:0]                          vf (regulated, about 2.7 V)
 iref -> P_ref = P_trim --I_t--> N_ref (2 units) = n-DAC --> cascodes --> fold P_d : P_o = 1 : 2 --> y
        iref_mirror              ndac_array                      | vref                        |
                                                                 v                             |
                                      amp_zm: y against vref --> g                             M3
                                                                 |                             |
  mcode AND phase --> mdac_array: M1 (always on) = M2 (1, 2, 4 units)                          x
                                  | x                  | d2 <-- keeper (phase low)
                                  +--> amp_av <--------+ --> vg3 (gate of M3)
                                                       | d2
                                       guard Mc (gate at vcas) --> sink --> switch_array --> stim, ret

  VDD --> vf_reg (pass mirror, referred to vq, a quiet copy of vgh) --> vf for the fold, A_v, Z_m, guard
```

The current path runs from vf, a supply that a small regulator holds near vq in every state. vq is
a copy of the diode stack that sets the bridge's gate rail vgh but carries no switching load, so vf
does not follow vgh's dips when a low side turns on. vf lies between 2.52 and 2.86 V over every
process corner, temperature and supply end (bench rails). No HV device of the current path then
sees more than vf, although VDD reaches 3.6 V, and vf does not step when the channel is enabled.
The gate rails come from diode stacks that sit near their zero-TC points at 1 uA: vgh is an NMOS
diode under a PMOS diode (2.44 to 2.75 V), and vgl lies two PMOS diodes below VDD (2.00 to 2.30 V),
so an electrode lifted 0.56 V above VDD leaves every electrode-domain shifter under 3.0 V. N_ref is
two unit devices, so each n-DAC unit and the fold diode carry half the current, and the fold output
is two units, so M1 still carries n·I_t. While `en` is low, y is tied to vref and the Z_m output and
g are held low, so the loops start next to their operating point.

| block | files | function |
| --- | --- | --- |
| 1 I_ref mirror and n-DAC | analog/iref_mirror.spice, analog/ndac_array.spice | 5-bit trim of I_ref by ±16 % in 1 % steps, 4-bit n-DAC, 1 : 2 fold mirror, bias copies |
| 2 m-DAC output stage | analog/mdac_array.spice, analog/out_guard.spice, M3 in analog/core.spice | M1 and seven M2 units with source switches, guard device Mc, keeper |
| 3 amplifier A_v | analog/amp_av.spice | PMOS follower level shifters, NMOS pair, PMOS mirror load |
| 4 error-current amplifier Z_m | analog/amp_zm.spice | NMOS-input OTA, output follower on g, Miller compensation, idle holds |
| 5 H-bridge | analog/hbridge.spice, analog/level_shifter.spice, analog/float_shifter.spice, analog/gate_rails.spice, analog/switch_array.spice | high and low sides, DUMP, back-to-back SD, level shifters and gate rails |
| supply | analog/vf_reg.spice | regulator of vf, always on |
| phase limit | analog/watchdog.spice | clock watchdog on VDDL: ends a phase whose clock stops or slows, latches `fault` |
| logic | logic/sequencer.sv, flow/ | phase sequencer, running charge limit; placed and routed by the stock OpenROAD flow |
| model | model/junstim_model.sv | real-number model for SoC simulation, parameters from the model bench |
| core (drawn) | analog/core.spice, layout/core.tcl | both unit arrays in common centroid with dummy rings, M3 and A_v |
| top | analog/junstim.spice, analog/isink.spice, analog/ctrl_buffers.spice | blocks wired with estimated wire loads, kit buffer cells on every logic input |

![Drawn core](doc/core_layout.png)

The current-copy core as drawn by layout/core.tcl (240 um x 147 um, 35,247 um2, the area that
`signoff run signoff/core.toml` reports at commit 56e2f67; picture by `make layout_png`). The m-DAC
array holds M1 and the seven M2 units as halves of eight fingers in common centroid inside a ring of
dummies, with M1's and M2's switches returning on straps and ports of their own (vss_m1, vss_m2).
The n-DAC array holds the two N_ref units and fifteen units in three rows, likewise centred. Above
the m-DAC are M3 and A_v, the cascodes and replica, and the fold mirror. `make layout` prints each
matched group's centroid offset (within 2 nm) and the return wires' resistance. `signoff run
signoff/core.toml` passes its DRC, LVS, extraction and copy row on it, and every bench of the
channel simulates its extracted netlist (capacitance only).

## Results

The table below is the report of `signoff run signoff/junstim.toml` in a run of `.ci/run` on a
clean clone of commit bc3b4e9 on this machine (8 cores): 1315 s (22 minutes) of wall time and
2.12 hours of CPU time (126 min 9 s user, 1 min 13 s system) for the whole of `.ci/run` (`times`
at its end). `python3 tools/results_table.py
build/signoff/junstim/report.json` writes the table from that run's report. Every transistor figure
simulates the channel with the drawn core extracted (capacitance only) and every other block on its
schematic; the watchdog and swap rows simulate their blocks alone on their schematics. The model
rows come from the real-number model with parameters from those simulations at the same corner,
the logic rows from the Icarus testbenches, and the flow rows from the sequencer placed and routed
by the stock OpenROAD flow and timed at the slow and fast corners with a 5 % derate. `signoff run
signoff/core.toml` passes in the same run, with the core's copy error at m = 1 and m = 7 (M1 and M2
read in their own returns, with the drawn return wires at worst-case metal) as its own row. Both
configurations end in SIGNOFF PASS, and the pending list is empty. The four planted faults are
caught: Z_m's inputs swapped (output resistance), one n-DAC unit of bit 3 left out (the model's
DNL), the running charge compared one unit late (the logic bench), and an m-DAC switch on the wrong
select line (LVS of the core).

Mismatch samples run at the corners a row names, with fixed seeds. The HV rows run at fast and,
with five samples each, at slow devices with 85 C and fast devices with 0 C, both at VDD 3.6 V and
VDDL 1.32 V, the worst conditions of `make hvrange` (doc/hv_range.md, recorded at commit bf9ec71,
before the Z_m capacitor grew and before the stress bench took trtol 3; at fast the stress bench
reads 2.8035 V both then and now). The pulse rows run cathodic-first and the excursion rows in both
polarities at fast; `make polarity` (doc/polarity.md) reads the two polarities within 0.042 % of
each other at tt, slow and fast.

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

Against the design's own aims: the supply current reads 56.97 uA at tt (aim 50 uA, not reached),
start-up takes 3.8 to 9.0 us at every code and corner (aim 10 us), and the Z_m loop keeps 60.4
degrees or more at tt, slow and fast (aim 60 degrees). At the crossing of fast devices with 85 C and 3.0 V the
Z_m margin read 59.1 degrees in doc/crossings.md, recorded before the Miller capacitor grew. The
stretch row of the output resistance with the sink at 0.2 V is missed; the 0.03 % net charge is met.

## Ports

| pin | domain | function |
| --- | --- | --- |
| vdd, vddl, vss | supplies | 3.0 to 3.6 V, 1.08 to 1.32 V, ground and substrate |
| iref | VDDL | 1 uA drawn out of the pin by the reference |
| stim, ret | VDD | stimulating and return electrode |
| clk, rst_n | VDDL | 1 MHz clock (0.98 to 1.02 MHz), asynchronous reset |
| start, anodic_first | VDDL | begin one pulse, choose the first phase |
| ncode[3:0], mcode[2:0] | VDDL | amplitude, registered at start |
| trim[4:0] | VDDL | static trim code, 16 nominal |
| t_cath, t_ip, t_anod, t_dis [7:0] | VDDL | phase widths in clock periods, registered at start |
| busy, refused | VDDL | pulse in progress; start refused (one clock) |
| fault | VDDL | phase limit tripped, held until reset |

A start is refused when either width is 0, when m·n·t_cath or m·n·t_anod exceeds 5250 (5.25 nC at
1 uA and 1 MHz), or while the running charge of the double layer is not zero. The running charge
decays while SD is on with a 256 us time constant, so a balanced pulse can follow at once and an
unbalanced one waits for its net charge to decay. After reset every start is refused for 1024
clocks. Details, and what the limit guarantees for each load, are in the datasheet
(doc/datasheet.md).

A phase ends only on a clock edge, so a clock watchdog ends it if the clock stops or slows below
its legal range: the sequencer toggles an internal `tick` on every clock while `busy` is high,
and after 1.14 to 1.76 us without an edge the watchdog cuts the current, opens the low sides,
closes SD and raises `fault`, which only `rst_n` clears.

## Set-up and use

You need a machine with ngspice 45, Magic, the IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff`
command; `.ci/run` installs Icarus Verilog, netgen and KLayout from the distribution where they are
missing (Magic has no package there). `signoff` is the project's sign-off tool: it judges the benches
against the locked limits in `signoff/junstim.limits.toml`, and the drawn core against its own rows
in `signoff/core.toml`. Only `SIGNOFF PASS` on its last line means signed off; `SIGNOFF OPEN` means
every failing item is on the pending list, `signoff/pending`.

To run a full-scale pulse at typical, print both phase charges and the net charge, and write the plot
of electrode current and voltage to doc/pulse.png:

    make pulse

To pass the tests (pytest, the logic testbench, and `signoff run` on each configuration in
signoff/, which prints the pending list at the end):

    bash .ci/run

`.ci/run` installs what it needs, runs `make test` and prints its wall time and CPU time. `make
trim` runs the trim search at typical, `make layout` draws the core, `make flow` places and routes
the sequencer, `make lowcode` runs the pulse bench at m = n = 1, and four records too long for CI
are make targets: `make crossings` runs each block's
shortest bench at the crossings of the corners and writes doc/crossings.md (about 80 minutes on two
cores), `make hvrange` runs the stress and power-up benches at 40 conditions (every process corner,
0 and 85 C, both ends of both supplies) and writes doc/hv_range.md (about two CPU hours), `make
polarity` runs the pulse and excursion benches in both polarities at tt, slow and fast and writes
doc/polarity.md, and `make linearity` runs the model bench at tt, slow and fast and the model over
every product and trim code, and writes doc/linearity.md (about 5 minutes on three cores). The datasheet,
doc/datasheet.md, is the user guide: pins, timing, the charge limit, power-up, the trim procedure,
every figure and the area.

![Full-scale pulse](doc/pulse.png)

Electrode current and voltages of the full-scale pulse: bench pulse at tt with the drawn core
extracted and every other block on its schematic, made by `make pulse` on the design of commit
bc3b4e9 (5.2545 nC cathodic, 5.2544 nC anodic, net charge 0.0028 % of 5.25 nC). The phase charges
include the spikes at the phase edges.
