# Culvane

Culvane is the front stage of a 10-bit, 10 MS/s pipelined ADC for a low-IF receiver, built on IHP SG13G2 with sg13_lv MOS devices and cap_cmim capacitors. It is a 1.5-bit pseudo-differential MDAC with floating sampling. The two CS1 capacitors sample across the input through a floating switch, so they keep only differential charge, and the capacitor network, reset to vcm, sets the output common mode without a common-mode feedback circuit. The amplifier is a pair of class-AB cascode inverters whose split gates sit on level-shift capacitors refreshed from the bias in every sampling phase, and whose cascodes are regulated by boosters of the opposite input type. Each cycle the stage decides D, one of -1, 0 and +1, and delivers the residue

    vres = 2 vin - D vref        (differential, vref = 0.25 V)

```
 vinp ─┬─[bootstrap switches]──► sampling network ◄── DAC switches ◄── decode gates ◄─┐
 vinn ─┤                          CS1, CS2, CF a side         ▲                       │
       │                               │ summing nodes X      │ vrefp, vrefn, vcm     │
       │                               ▼                                              │
       │                        amplifier pair ──► voutp, voutn (next stage, 0.75 pF) │
       │                  (gain-boosted class-AB inverters,                           │
       │                   level-shift capacitors)                                    │
       └──► sub-ADC: two capacitively coupled latches at ±62.5 mV ──► dp, dn ─────────┘
 clk ──► clock generator ──► p1, p1a, p2, p2a, p2e, strobe
 iref ─► bias ──► vbn, vbp, booster and cascode levels, vcm
```

## Results

Every figure below comes from one `signoff run` of commit a50c2bb in a clean clone, run by `.ci/run`, on the schematic netlists with estimated wire loads. No layout is drawn yet, so no figure is extracted, and the Python model is not built. The worst corner is named, and the other corners are in the run's spec/values.csv.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| residue_error (steps) | ≤ 0.1 % FS | 0.069 % FS | ss_cold | met |
| dc_gain (open_loop) | ≥ 76 dB | 78.8 dB | ss_hot | met |
| phase_margin (loop_gain) | ≥ 55 deg | 84.8 deg | ff_cold | met |
| cm_shift (cmsweep) | ≤ 10 mV | 5.9 mV | ff_cold | met |
| comparator_offset (offset) | ≤ 15 mV sigma | 4.7 mV, 40 samples | ss_cold | met |
| noise (noise, estimate from .noise plus kT/C) | ≤ 0.15 mV rms | 0.1504 mV | ff_cold at 85 C | missed, pending |
| power (power) | ≤ 0.6 mW | 0.278 mW | tt | met |
| function_typical (ramp) | ≤ 0.1 % FS | 0.032 % FS | tt | met |
| function (ramp) | ≤ 0.1 % FS | 0.054 % FS | ss_cold | met |
| local_loops (local_loops) | ≥ 45 deg | 54.0 deg | ff_cold | met |
| startup (startup) | ≤ 0.1 % FS | 0.0095 % FS | ff_cold | met |
| model_agreement (model) | ≤ 0.03 % FS | none | | not built, pending |
| model_sndr, stretch | ≥ 56 dB | none | | not built |
| residue_range (range), stretch | ≤ 250 mV | 150 mV, 40 samples | ss_cold | met |
| switch_stress (steps), own row | ≤ 1 of vdd | 1.045 of vdd | tt | missed, pending |
| amplify_gap, amplify_gap_longest (steps), own rows | 0.8 ns to 3 ns | 1.08 ns to 2.40 ns | ff_cold, ss_hot | met |
| early_sample_lead (steps), own row | ≥ 0.5 ns | 0.66 ns | ff_cold | met |
| join_lead, join_lead_longest (steps), own rows | 0.3 ns to 2 ns | 0.57 ns to 1.29 ns | ff_cold, ss_hot | met |
| next_stage_lead (steps), own row | ≥ 0.5 ns | 1.80 ns | ff_cold | met |

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the .noise of the amplify phase to the kT/C terms of the sampling phase, the summing-node parasitic and the level-shift refreshes. Both planted faults (tests/faults) were caught by the function_typical row in the same run. signoff notes that the operating points of steps, ramp, cmsweep and power came from ngspice's transient fallback, so the first two conversions of each whole-stage bench (five in cmsweep) are left out while the stage settles (doc/design_notes.rst).

![Residue of the ramp at tt](doc/ramp_tt.png)

![One conversion of the steps run at tt](doc/steps_tt.png)

The two plots are made by `make plots` (measure/plot.py) from the raw files of that run.

## Run time

The whole-stage benches dominate. The first whole-stage steps run at tt took 21.3 minutes of CPU for 1 us of simulated time with a 20 ps step limit and a second clock generator for the next stage. With a 0.5 ns step and bench pulses for the next stage the same run took 6.2 minutes. The first steps run at ss_cold that completed took 6.5 minutes on one core. In the run above, `signoff run` spent 33 minutes on the rows and 9.5 minutes on the two planted faults on eight cores, and `.ci/run` took 42.4 minutes of wall time (250 minutes of CPU) in all, against an aim of 30 minutes.

## Use

Two commands set up a fresh machine and run the stage:

    make sim      # steps and ramp at CORNER, VDD and T (default tt), for example make sim CORNER=ss VDD=1.08 T=-40
    make test     # signoff run on signoff/culvane.toml, then the measurement tests

`make cmsweep` runs the common-mode sweep and `make mc` runs the comparator offset and the residue range over 40 mismatch samples at ss_cold. Both commands install the Python packages of `requirements.txt` first. The raw files are read with spicelib from PyPI.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` prints one verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints first.

## Ports of mdac_stage

| Port | Direction | Level | Notes |
|---|---|---|---|
| vinp, vinn | input | vcm ± 0.125 V | input common mode vcm ± 0.1 V |
| voutp, voutn | output | vcm ± 0.125 V | loaded by the next stage, 0.75 pF a side |
| vrefp, vrefn | input | vcm + 0.125 V, vcm - 0.125 V | referred to the stage's own vcm |
| vcm | output | vdd/2 | buffered, also sets the input common mode |
| clk | input | 0 to vdd, 10 MHz, 50 % duty | high is the amplify phase |
| iref | input | 10 µA into the mirror | |
| dp, dn | output | 0 to vdd | dp for D = +1, dn for D = -1, valid in amplify |
| p2e | output | 0 to vdd | falls at least 0.5 ns before the amplify phase ends; the next stage opens its top plates on it |
| vdd, vss | supply | 1.08 V to 1.32 V | one supply for analog and stdcells |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist | one SPICE subcircuit a block, mdac_stage at the top |
| bench | ngspice testbenches, one a row or block, and the shared stage fixture in bench/lib |
| measure | Python measurement of the whole-stage raw files (residue, decision, phase order, power) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | measurement tests on synthetic waveforms, and planted faults |
| doc | design review, design notes, plots made by measure/plot.py |
