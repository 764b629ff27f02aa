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

RESULTS_TABLE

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
