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
            trim[4:0]         ncode[3:0]                     VDD
 iref -> P_ref = P_trim --I_t--> N_ref = n-DAC --> cascodes --> fold mirror P_d = P_o --> y
        iref_mirror              ndac_array                      | vref               |
                                                                 v                    |
                                      amp_zm: y against vref --> g                    M3
                                                                 |                    |
  mcode AND phase --> mdac_array: M1 (always on) = M2 (1, 2, 4 units)                 x
                                  | x                  | d2 <-- keeper (phase low)
                                  +--> amp_av <--------+ --> vg3 (gate of M3)
                                                       | d2
                                       guard Mc (gate at vcas) --> sink --> switch_array --> stim, ret
```

| block | files | function |
| --- | --- | --- |
| 1 I_ref mirror and n-DAC | analog/iref_mirror.spice, analog/ndac_array.spice | 5-bit trim of I_ref by ±16 % in 1 % steps, 4-bit n-DAC, fold mirror, bias copies |
| 2 m-DAC output stage | analog/mdac_array.spice, analog/out_guard.spice, M3 in analog/core.spice | M1 and seven M2 units with source switches, guard device Mc, keeper |
| 3 amplifier A_v | analog/amp_av.spice | PMOS follower level shifters, NMOS pair, PMOS mirror load |
| 4 error-current amplifier Z_m | analog/amp_zm.spice | NMOS-input OTA, output follower on g, Miller compensation |
| 5 H-bridge | analog/hbridge.spice, analog/level_shifter.spice, analog/gate_rails.spice, analog/switch_array.spice | high and low sides, DUMP, back-to-back SD, level shifters and gate rails |
| logic | logic/sequencer.sv | phase sequencer, running charge limit |
| top | analog/junstim.spice, analog/isink.spice, analog/core.spice, analog/ctrl_buffers.spice | blocks wired with estimated wire loads, kit buffer cells on every logic input |

## Results

Every figure is a schematic simulation with estimated wire loads, from one run of `bash .ci/run` on
a clean clone (`signoff run signoff/junstim.toml`, its report in build/signoff/junstim/). No layout
is drawn yet and no figure comes from a model. The worst corner is given, with the range over the
corners and runs in parentheses. The last line of that run was SIGNOFF OPEN: every row that is not
met stands in signoff/pending with its reason.

| row | limit | worst (range) | status |
| --- | --- | --- | --- |
| full scale after one trim, every corner, 0 and 85 C, both supplies, 5 mismatch samples | ±4 % | +0.85 % (-0.49 to +0.85 %) | met |
| untrimmed full scale, 3 sigma of 30 samples, slow, 3.0 V | 12 % | 2.77 % | met |
| current held through a 50 us phase, 10 samples, slow | 1 % | 0.025 % | met |
| output resistance, sink 0.3 to 2.5 V | 4 MOhm | 5.1 MOhm at fast (5.1 to 9.4) | met |
| output resistance, sink 0.2 to 2.5 V (stretch) | 4 MOhm | 0.59 MOhm at fast (0.59 to 1.85) | missed |
| net charge, 10 kOhm + 10 nF, 50/10/50 us | 0.1 % | 0.0101 % (0.0097 to 0.0101) | met, stretch 0.03 % met |
| worst phase charge, whole channel with its sequencer, tt | 2 % | 0.18 % | met |
| worst phase charge, every corner | 4 % | 0.23 % at fast | met |
| supply current less the stimulus, tt, full scale | 60 uA | 59.8 uA | met |
| phase margin, A_v loop, codes 1 to 105, 1 and 10 kOhm | 55 deg | 68 deg at fast (68 to 73) | met |
| phase margin, Z_m loop, codes 1 to 105, 1 and 10 kOhm | 55 deg | 59 deg at slow (59 to 122) | met |
| start-up, enable to 1 % of final | 12 us | 13.0 us at slow, n = 1 (3.7 to 13.0) | missed, pending |
| model against transistors | 1 % | no model yet | pending |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | met |
| sequencer flow: slack and routing | 0 ns, 0 | flow not run yet | pending |
| lowest electrode voltage (own row) | 0 V | 0.86 V at slow | met |
| largest HV terminal pair, pulse, excursion, discharge (own rows) | 3.0 V | 3.60 V at fast (3.00 to 3.60) | missed, pending |
| off high side and SD current, electrode above VDD, 1 kOhm (own row) | 10 nA | 3.96 nA at fast | met |
| electrode peak above VDD, 1 kOhm (own row) | 0.53 V | 0.554 V at tt | missed, pending |
| net charge at 1 kOhm + 10 nF, both polarities (own row) | 0.1 % | 0.0101 % | met |
| passive discharge time constant in DIS (own row) | 200 us | 108 us at slow (103 to 108) | met |
| stability control case with the plain 10 nF (own row) | check fails | fails | met |

The largest HV terminal pair misses because bias copies in the current sink hold about VDD across
one device while `en` is low; the bridge itself stays at or below 2.92 V in its block bench. The
run took 802 s of wall time on 8 cores. The block benches under bench/blocks/ carry no row, so
`signoff run` leaves them out; run them with `signoff sim signoff/junstim.toml BENCH --corner tt`.
`signoff run` noted that the settle and discharge benches found their operating point only through
ngspice's transient fallback.

## Ports

| pin | domain | function |
| --- | --- | --- |
| vdd, vddl, vss | supplies | 3.0 to 3.6 V, 1.08 to 1.32 V, ground and substrate |
| iref | VDDL | 1 uA drawn out of the pin by the reference |
| stim, ret | VDD | stimulating and return electrode |
| clk, rst_n | VDDL | 1 MHz clock, asynchronous reset |
| start, anodic_first | VDDL | begin one pulse, choose the first phase |
| ncode[3:0], mcode[2:0] | VDDL | amplitude, registered at start |
| trim[4:0] | VDDL | static trim code, 16 nominal |
| t_cath, t_ip, t_anod, t_dis [7:0] | VDDL | phase widths in clock periods, registered at start |
| busy, refused | VDDL | pulse in progress; start refused (one clock) |

A start is refused when either width is 0, when m·n·t_cath or m·n·t_anod exceeds 5250 (5.25 nC at
1 uA and 1 MHz), or when the running charge of the double layer would leave ±5250 after either
phase. The running charge decays while SD is on, at a rate the slowest specified load guarantees.
After reset every start is refused for 1024 clocks. Details are in the datasheet (doc/datasheet.md).

## Set-up and use

You need a machine with ngspice 45, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT` and the
`signoff` command. `signoff` is the project's sign-off tool: it judges the benches against the
locked limits in `signoff/junstim.limits.toml`. Only `SIGNOFF PASS` on its last line means signed
off; `SIGNOFF OPEN` means every failing item is on the pending list, `signoff/pending`.

To run a full-scale pulse at typical, print both phase charges and the net charge, and write the plot
of electrode current and voltage to doc/pulse.png:

    make pulse

To pass the tests (pytest, the logic testbench, and `signoff run` on each configuration in
signoff/, which prints the pending list at the end):

    bash .ci/run

`.ci/run` installs what it needs and then runs `make test`. `make trim` runs the trim search at
typical.

![Full-scale pulse](doc/pulse.png)

Electrode current and voltages of the full-scale pulse: bench pulse at tt, schematic, made by
`make pulse` (5.2596 nC cathodic, 5.2591 nC anodic, net charge 0.0097 % of 5.25 nC).
