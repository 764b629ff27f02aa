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

  VDD --> vf_reg (pass mirror, referred to the bridge's vgh) --> vf for the fold, A_v, Z_m and the guard
```

The current path runs from vf, a supply that a small regulator holds near the bridge's vgh rail
(2.5 to 2.9 V over the corners and loads) in every state. No HV device of the current path then sees
more than vf, although VDD reaches 3.6 V, and vf does not step when the channel is enabled. N_ref is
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
| logic | logic/sequencer.sv | phase sequencer, running charge limit |
| core (drawn) | analog/core.spice, layout/core.tcl | both unit arrays in common centroid with dummy rings, M3 and A_v |
| top | analog/junstim.spice, analog/isink.spice, analog/ctrl_buffers.spice | blocks wired with estimated wire loads, kit buffer cells on every logic input |

![Drawn core](doc/core_layout.png)

The current-copy core as drawn by layout/core.tcl (266 um x 126 um, 32,104 um2): the m-DAC array
with M1 and the seven M2 units in common centroid inside a ring of dummies, the n-DAC array with the
two N_ref units and fifteen units likewise, the fold mirror, the cascodes and replica, M3 and A_v.
`signoff run signoff/core.toml` passes its DRC, LVS and extraction on it; every bench of the channel
simulates its extracted netlist (capacitance only).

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
trim` runs the trim search at typical, `make layout` draws the core, and `make crossings` runs each
block's shortest bench at the crossings of the corners and writes doc/crossings.md (about 80 minutes
on two cores, outside CI).

![Full-scale pulse](doc/pulse.png)

Electrode current and voltages of the full-scale pulse: bench pulse at tt with the drawn core
extracted and every other block on its schematic, made by `make pulse` (5.2553 nC cathodic, 5.2537 nC
anodic, net charge 0.032 % of 5.25 nC). The phase charges include the spikes at the phase edges.
