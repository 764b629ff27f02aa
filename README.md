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

The table below is the report of `signoff run signoff/junstim.toml` in the CI run of commit 205d01e
on a clean clone (8 cores): 1529 s of wall time (25 minutes) and 2.62 hours of CPU time for the
whole of `.ci/run`. Every transistor figure simulates the channel with the drawn core extracted
(capacitance only) and every other block on its schematic. The model rows come from the
real-number model with parameters from those simulations at the same corner, the logic rows from
the Icarus testbenches, and the flow rows from the sequencer placed and routed by the stock
OpenROAD flow and timed at the slow and fast corners with a 5 % derate. `signoff run
signoff/core.toml` passes in the same run, with the core's copy error (−0.007 to 0.004 %, M1 then
read by a replica at ideal ground) as its own row. Both configurations end in SIGNOFF PASS, and the pending list is empty. The four planted
faults are caught: Z_m's inputs swapped (output resistance), one n-DAC unit of bit 3 left out
(the model's DNL, 0.99 LSB), the running charge compared one unit late (39,478 failures
in the logic benches), and an m-DAC switch on the wrong select line (LVS of the core).

| row | limit | worst (where) | range | basis | status |
| --- | --- | --- | --- | --- | --- |
| full-scale error against 105 I_ref after one trim at 27 C and 3.3 V, every corner, temperature and supply | ≥ -4, ≤ 4 % | -0.7231 % (slow temp=0 vdd=3.0 vddl=1.08 sample 3) | -0.7231 to 0.4715 | extracted core, other blocks schematic | met |
| untrimmed full-scale 3-sigma mismatch error at the slow corner and 3.0 V | ≤ 12 % | 3.155 % (slow, 3sigma of 30 samples) | -3.4051 to 3.155 | extracted core, other blocks schematic | met |
| full scale into 10 kOhm + 10 nF for 50 us, largest deviation from the settled current, every mismatch sample | ≤ 1 % | 0.19324 % (slow sample 9) | 0.14075 to 0.19324 | extracted core, other blocks schematic | met |
| full scale, sink node from 0.3 V to 2.5 V | ≥ 4 MOhm | 8.9173 MOhm (fast) | 8.9173 to 16.586 | extracted core, other blocks schematic | met |
| full scale, sink node from 0.2 V to 2.5 V | ≥ 4 MOhm | 1.1053 MOhm (fast) | 1.1053 to 4.0124 | extracted core, other blocks schematic | missed (stretch) |
| net charge after one full-scale pulse into 10 kOhm + 10 nF (50/10/50 us) before passive discharge, of 5.25 nC | ≤ 0.1 % | 0.039593 % (fast) | 0.031684 to 0.039593 | extracted core, other blocks schematic | met |
| net charge, stretch | ≤ 0.03 % | 0.039593 % (fast) | 0.031684 to 0.039593 | extracted core, other blocks schematic | missed (stretch) |
| worst phase charge of a full-scale pulse against 5.25 nC, whole channel with its sequencer, typical alone | ≤ 2 % | 0.10099 % (tt) |  | extracted core, other blocks schematic | met |
| worst phase charge of a full-scale pulse against 5.25 nC, whole channel with its sequencer, every corner | ≤ 4 % | 0.29371 % (slow) | 0.030171 to 0.29371 | extracted core, other blocks schematic | met |
| current from both rails excluding the delivered stimulus, full scale | ≤ 60 uA | 51.411 uA (tt) |  | extracted core, other blocks schematic | met |
| loop of amplifier A_v and the regulating device, 1 and 10 kOhm, codes 1 to 105 | ≥ 55 deg | 64.637 deg (fast mcode=1 ncode=1 rload=1000) | 64.637 to 70.807 | extracted core, other blocks schematic | met |
| error-current loop, 1 and 10 kOhm, codes 1 to 105 | ≥ 55 deg | 64.135 deg (fast mcode=7 ncode=1 rload=10000) | 64.135 to 107.12 | extracted core, other blocks schematic | met |
| from enable to within 1 % of the final output current | ≤ 12 us | 6.8504 us (slow mcode=7 ncode=15) | 2.2637 to 6.8504 | extracted core, other blocks schematic | met |
| full-scale current of the real-number model against the transistors | ≤ 1 % | 0.1014 % (fast) | 0.0056 to 0.1014 | model, parameters from the extracted core | met |
| self-checking sequencer bench around the model | ≤ 0 | 0 |  | logic | met |
| unknown outputs after reset in Icarus | ≤ 0 | 0 |  | logic | met |
| setup slack, routed sequencer, slow corner, 5 % derate | ≥ 0 ns | 293.26 ns |  | routed sequencer | met |
| setup slack, routed sequencer, fast corner, 5 % derate | ≥ 0 ns | 297.11 ns |  | routed sequencer | met |
| hold slack, routed sequencer, slow corner, 5 % derate | ≥ 0 ns | 0.361 ns |  | routed sequencer | met |
| hold slack, routed sequencer, fast corner, 5 % derate | ≥ 0 ns | 0.124 ns |  | routed sequencer | met |
| routed sequencer, detailed-route violations | ≤ 0 | 0 |  | routed sequencer | met |
| lowest electrode voltage during a full-scale pulse, no node below ground | ≥ 0 V | 0.8615 V (slow) | 0.8615 to 0.99138 | extracted core, other blocks schematic | met |
| peak electrode voltage above VDD, 10 kOhm + 10 nF, full scale | ≤ 0.53 V | 0.52927 V (tt) | 0.52699 to 0.52927 | extracted core, other blocks schematic | met |
| largest V_GS, V_GD, V_GB or V_DS of any HV device from IDLE through the pulse and back to IDLE | ≤ 3 V | 2.9572 V (fast) | 2.8047 to 2.9572 | extracted core, other blocks schematic | met |
| off high side and SD current while the electrode is above VDD, 1 kOhm + 10 nF, full scale | ≤ 10 nA | 3.6708 nA (fast anodic=0) | 0.30365 to 3.6708 | extracted core, other blocks schematic | met |
| peak electrode voltage above VDD, 1 kOhm + 10 nF, full scale | ≤ 0.53 V | 0.52596 V (tt anodic=0) | 0.52403 to 0.52596 | extracted core, other blocks schematic | met |
| net charge before passive discharge, 1 kOhm + 10 nF, full scale | ≤ 0.1 % | 0.036765 % (fast anodic=1) | 0.032422 to 0.036765 | extracted core, other blocks schematic | met |
| time constant of passive discharge through SD in DIS, 10 kOhm + 10 nF, both polarities | ≤ 200 us | 104.18 us (slow) | 102.84 to 104.18 | extracted core, other blocks schematic | met |
| largest HV terminal-pair voltage in DIS with 0.5 V left on the double layer | ≤ 3 V | 2.9462 V (fast) | 2.7931 to 2.9462 | extracted core, other blocks schematic | met |
| loop of the current-path supply regulator, 1 and 10 kOhm, codes 1 to 105 | ≥ 55 deg | 66.446 deg (tt mcode=7 ncode=1 rload=10000) | 66.446 to 81.749 | extracted core, other blocks schematic | met |
| largest HV terminal-pair voltage with en low and through start-up, codes 1 to 105 | ≤ 3 V | 2.8913 V (fast mcode=1 ncode=1) | 2.7527 to 2.8913 | extracted core, other blocks schematic | met |
| largest HV terminal-pair voltage from 0 us, VDDL first, then VDD from 0 V over 100 us, channel idle | ≤ 3 V | 2.8909 V (fast) | 2.7411 to 2.8909 | extracted core, other blocks schematic | met |
| control case: with the plain 10 nF and no DC path the operating-point check must fail | ≤ 0 | 0 (tt dlpath=0) |  | extracted core, other blocks schematic | met |
| largest HV terminal-pair voltage through a full-scale pulse at 1 kOhm + 10 nF, both polarities | ≤ 3 V | 2.9553 V (fast anodic=0) | 2.8022 to 2.9553 | extracted core, other blocks schematic | met |
| largest DNL of the n-DAC in the model, m = 7, from each bit's weight measured alone | ≤ 0.5 LSB | 0.0019 LSB (tt) |  | model, parameters from the extracted core | met |
| largest DNL of the m-DAC in the model, n = 15, from each bit's weight measured alone | ≤ 0.5 LSB | 0 LSB (tt) |  | model, parameters from the extracted core | met |

Against the design's own aims: the supply current reads 51.4 uA at tt (aim 50 uA, not reached),
start-up takes 2.3 to 6.9 us at every code and corner (aim 10 us), and the Z_m loop keeps 64.1
degrees or more at tt, slow and fast (aim 60 degrees). At the crossing of fast devices with 85 C and
3.0 V the Z_m margin is 59.1 degrees (doc/crossings.md), below the aim and above the 55-degree row.
The two stretch rows are missed: the output resistance with the sink at 0.2 V and the 0.03 % net
charge.

The core was redrawn after that CI run (doc/failures.md, core layout), and the table has not been
rerun as a whole on it. On the redrawn core (commit 56e2f67), `signoff run signoff/core.toml`
passes with a copy error of −0.076 to +0.090 % at m = 1 and 7 over tt, slow and fast, with M1 and
M2 read in their own returns and the drawn return wires at worst-case metal. The benches nearest
the core were run once each with `signoff sim signoff/junstim.toml`, and the same commands were run
on the core as it was before (commit 1193a60):

| command | figure | redrawn core | core before |
| --- | --- | --- | --- |
| `fs --corner tt` (30 samples) | err_pct | −1.82 to 3.60 %, mean 0.07 %, sigma 1.14 % | −1.72 to 2.24 %, mean 0.24 %, sigma 1.04 % |
| `rout --corner fast` | min_mohm | 8.92 MOhm | 8.92 MOhm (CI run) |
| `stb --corner tt --at mcode=7 --at ncode=15 --at rload=10000` | pm_av, pm_zm, pm_vf | 69.3, 101.3, 80.0 deg | 69.2, 101.3, 80.0 deg |
| `settle --corner slow` (10 samples) | dev_pct | 0.131 to 0.209 % | 0.141 to 0.193 % (CI run) |
| `model --corner tt` | model_dnl_n, model_agreement | 0.002 LSB, 0.0069 % | 0.0019 LSB, 0.0056 % (CI run) |

The untrimmed figures differ within the spread of 30 samples, because every half unit is now an
instance of its own and draws its own mismatch. On the redrawn core the m-DAC switch fault is caught
by LVS in that run of signoff/core.toml, and the n-DAC fault, applied to a copy, reads 0.9946 LSB in
`model --corner tt`.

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
extracted and every other block on its schematic, made by `make pulse` (5.2553 nC cathodic, 5.2537 nC
anodic, net charge 0.032 % of 5.25 nC). The phase charges include the spikes at the phase edges.
