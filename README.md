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


The amplifier core (both inverters, their boosters and level-shift capacitors) and the capacitor array (both sides' CS1, CS2 and CF in one common-centroid array) are drawn, and the stage is simulated with both extracted. Each summing node carries a 30 fF capacitor driven by p2, which takes back the charge that the switches opening onto floating plates leave on the summing-node island, so the output common mode stays near vcm.

## Results

Every figure below comes from one `.ci/run` of commit 7accc63 in a clean clone with an empty HOME, on this machine's eight cores (signoff ended SIGNOFF PASS for both drawn blocks and SIGNOFF OPEN for the stage, with only model_agreement open). In that run the amplifier core and the capacitor array are extracted from their layouts (capacitance only), and the other blocks are schematic netlists with estimated wire loads. The Python model is not built. The worst corner is named, and the other corners are in the run's spec/values.csv.

| Row | Netlist | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|---|
| residue_error (steps) | extracted | ≤ 0.1 % FS | 0.075 % FS | ss_hot | met |
| dc_gain (open_loop) | extracted | ≥ 76 dB | 80.6 dB | ss_hot | met |
| dc_gain_fast_hot (open_loop at ff, 1.08 V, 85 C), own row | extracted | ≥ 76 dB | 81.3 dB | ff_cold at 1.08 V, 85 C | met |
| phase_margin (loop_gain) | extracted | ≥ 55 deg | 86.9 deg | ss_cold | met |
| cm_shift (cmsweep) | extracted | ≤ 10 mV | 7.5 mV | ss_cold | met |
| cm_offset (cmsweep), own row, against vcm as sampled | extracted | ≤ 30 mV | 17 mV | ff_cold | met |
| comparator_offset (offset) | schematic | ≤ 15 mV sigma | 4.7 mV, 40 samples | ss_cold | met |
| noise (noise, estimate from .noise plus kT/C) | extracted | ≤ 0.15 mV rms | 0.1482 mV | ff_cold at 85 C | met |
| power (power) | extracted | ≤ 0.6 mW | 0.410 mW | tt | met |
| function_typical (ramp) | extracted | ≤ 0.1 % FS | 0.012 % FS | tt | met |
| function (ramp) | extracted | ≤ 0.1 % FS | 0.088 % FS | ss_cold | met |
| local_loops (local_loops) | schematic | ≥ 45 deg | 57.1 deg | ff_cold | met |
| startup (startup) | extracted | ≤ 0.1 % FS | 0.084 % FS | ss_cold | met |
| model_agreement (model) | | ≤ 0.03 % FS | none | | not built, pending |
| model_sndr, stretch | | ≥ 56 dB | none | | not built |
| residue_range (range), stretch | schematic | ≤ 250 mV | 150 mV, 40 samples | ss_cold | met |
| switch_stress (steps), own row | extracted | ≤ 1 of vdd | 0.980 of vdd | ss_hot | met |
| amplify_gap, amplify_gap_longest (steps), own rows | extracted | 0.8 ns to 3 ns | 1.09 ns to 2.44 ns | ff_cold, ss_hot | met |
| early_sample_lead (steps), own row | extracted | ≥ 0.5 ns | 0.63 ns | ff_cold | met |
| join_lead, join_lead_longest (steps), own rows | extracted | 0.3 ns to 2 ns | 0.58 ns to 1.32 ns | ff_cold, ss_hot | met |
| next_stage_lead (steps), own row | extracted | ≥ 0.5 ns | 1.82 ns | ff_cold | met |
| dc_gain (amplifier_core configuration) | extracted | ≥ 76 dB | 80.6 dB | ss_hot | met |
| residue_error (capacitor_array configuration, array) | extracted | ≤ 0.1 % FS | 0.057 % FS, 40 samples | tt | met |

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the .noise of the amplify phase to the sampled kT/C terms: 1.5 kT/C of the sampling phase, the summing-node parasitic, and the refresh of every capacitor-held node of the amplifier through its transfer to the output. Every capacitance, the feedback factor and the residue gain in those terms are measured in the circuit at the corner. The residue_range figure (stretch) is computed from the sub-ADC's decisions alone, so the stage's own offset under mismatch (the inverters' input offset over beta and the switch charge) is not in it; the whole-stage mismatch run below gives that offset. The planted layout fault, a summing-node route run over the other side's output in the array, was caught in the same run by the array's residue_error row. The two planted circuit faults (tests/faults), which rerun the ramp at tt, had not finished in that run when this page was written; in the run of a50c2bb both were caught by function_typical.

open_loop holds every capacitor-held node of the amplifier (the split gates on CB and the booster inputs) with a source in series with its capacitor, at the voltage that the refresh leaves on it. In the stage these nodes float for the 50 ns of amplify. With an inductor in place of the source, at the bench's 100 Hz test frequency the leakage of the off refresh switches shunts the 0.3 pF booster inputs at ff and 85 C and reads as lost gain (70.0 dB). The settle bench, run once on the schematic at ff, 1.08 V, 85 C (its probes of the core's inner nets are built in a loop, which signoff does not rename for the extracted core), shows the held voltages move by at most 1.2 mV in the settled 24 ns of an amplify phase (node B's booster input, 2.3 mV over the phase), while the residue moves by 0.0013 % FS over the last 4.5 ns. The window covers vcm ± 0.155 V about the bias's dc level of vcm, the swing plus the 30 mV allowed for the output common mode.

The output common mode is held against vcm as the stage samples it (cm_offset). vcm itself does not hold vdd/2 through a cycle: at ff_cold it falls from 0.69 V to 0.62 V during p1 and recovers in amplify (steps run at ff_cold). The likely load is the doubled amplifier's output current, which the CF reset switches pass into vcm in p1, but no run has broken it down. The stage therefore samples about 30 mV below vdd/2, and the output common mode sits 44 mV below vdd/2 (cmsweep's output_cm_offset_mv; 17 mV at ss_cold, under 4 mV at tt and ss_hot). There the lower output reaches about 16 mV below the bottom of the window that open_loop tests. This is open and stands in signoff/pending; a stiffer vcm buffer is the fix in view.

The whole-stage decks take their operating point from gmin and source stepping where those converge and otherwise from a 1 us transient with the clock held low in 2 ns steps. The first two conversions of each whole-stage run (five in cmsweep) are not judged. local_loops builds its booster loops from the amplifier's schematic subcircuits, so that row is judged on the schematic.

![Residue of the ramp at tt](doc/ramp_tt.png)

![One conversion of the steps run at tt](doc/steps_tt.png)

The two plots are made by `make plots` (measure/plot.py) from the raw files of a run of commit a50c2bb, before the core was drawn.

## Crossings

`make crossings` runs each block's shortest bench and the whole-stage steps bench once at the crossings of the specification's ranges (sweeps/crossings.toml, outside CI), with the drawn core and array extracted. slow_cold is ss at 1.08 V and -40 C with wcs passives, fast_hot_low ff at 1.08 V and 85 C with bcs passives, slow_fast_passives ss at 1.08 V and -40 C with bcs passives, fast_slow_passives ff at 1.32 V and -40 C with wcs passives, and sf and fs are at 1.08 V with typical passives. The figures come from two `signoff sim` runs of the configuration, one of the block benches and one of the whole stage and the amplifier benches, on the design of commit 9f78dc1, which 7accc63 leaves unchanged. Two cases miss: the steps residue error at fast_hot_low (0.105 % FS, a gain error of -0.13 %) and the switch stress at sf_hot (1.058 of vdd). Both stand in signoff/pending.

| Bench, figure (limit) | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| switch, on-resistance at 0.4 V (ohm) | 307 | 285 | 328 | 166 | 293 | 316 | 262 | 288 |
| switch, largest gate-drain voltage (of vdd, 1) | 0.937 | 0.884 | 0.910 | 0.903 | 0.931 | 0.914 | 0.902 | 0.894 |
| clocks, p1 to p2 gap (ns, 0.8 to 3) | 2.05 | 1.76 | 2.05 | 1.08 | 1.74 | 2.04 | 1.75 | 2.08 |
| clocks, p1a lead over p1 (ns, 0.5) | 1.30 | 1.07 | 1.30 | 0.67 | 1.11 | 1.27 | 1.08 | 1.26 |
| decide, decision delay (ns, 3) | 0.88 | 0.27 | 0.80 | 0.19 | 0.52 | 0.39 | 0.49 | 0.38 |
| decide, decisions right (1 = all) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| array, residue error (% FS, 0.1) | 0.0068 | 0.0082 | 0.0083 | 0.0068 | 0.0074 | 0.0074 | 0.0074 | 0.0074 |
| open_loop, dc gain (dB, 76) | 86.1 | 81.3 | 86.5 | 89.8 | 86.6 | 81.5 | 86.1 | 80.9 |
| loop_gain, phase margin (deg, 55) | 86.9 | 87.1 | 86.2 | 88.2 | 86.6 | 86.7 | 87.5 | 87.4 |
| local_loops, phase margin (deg, 45) | 61.2 | 56.7 | 57.6 | 61.1 | 59.4 | 58.2 | 59.5 | 58.1 |
| steps, residue error (% FS, 0.1) | 0.066 | 0.105 | 0.039 | 0.011 | 0.049 | 0.058 | 0.024 | 0.048 |
| steps, switch stress (of vdd, 1) | 0.964 | 0.974 | 0.920 | 0.928 | 0.931 | 1.058 | 0.919 | 0.971 |
| steps, p1 to p2 gap (ns, 0.8 to 3) | 2.08 | 1.78 | 2.07 | 1.09 | 1.76 | 2.06 | 1.76 | 2.09 |

## Mismatch

`make mc` runs the comparator offset and the residue range over 40 fixed-seed mismatch samples at ss_cold, and the whole stage (steps) over 40 samples at tt (sweeps/mismatch.toml), with the drawn core and array extracted. The kit draws cap_cmim mismatch per instance, so every sub-unit of the array mismatches on its own. The stage's offset and gain error are fitted to the eight judged residues of each sample (residue = (1 + gain error) (2 vin - D vref) + offset). The comparator offset and the residue range are in the results above. The whole-stage run over 40 samples was started in this revision and stopped after its first sample, to leave the machine to the CI run, so its offset, gain error and offset-free error are not recorded yet; it stands in signoff/pending.

## Layout

`make layout` writes build/gds/amplifier_core.gds and build/gds/capacitor_array.gds from one KLayout script each (layout/), with the kit's PCells placed one at a time and every wire drawn from a table in the script. `make layout-png` draws the two pictures below. Both blocks have zero DRC errors and match LVS in their own configurations (signoff/amplifier_core.toml, signoff/capacitor_array.toml) and in the stage's.

| Block | Size | Contents |
|---|---|---|
| amplifier_core | 343 µm × 163 µm | the two halves mirrored about one axis; m1 and m2 of both sides as common-centroid pairs on the axis; the four 8 pF level-shift capacitors over m2; boosters beside their cascodes |
| capacitor_array | 161 µm × 129 µm | 24 sub-units of 0.19 pF in a common-centroid 8 × 6 grid with a ring of 24 dummies; a grounded Metal5 sheet under every gap; summing and floating routes on TopMetal1 and TopMetal2 over their own units or the sheet |

The array bench measures the capacitance matrix of the extracted array by AC analysis. The largest capacitance from a summing node to a net other than its own units is xp to xn, 1.98 fF, which has no effect with both nodes held at virtual ground; the largest to a moving net of the other side is 0.17 fF (xp to outn, xn to b1n). The extracted loads to vss are 17 fF (xp), 22 fF (xn), 46 fF (fp, fn) and 35 fF to 51 fF on the bottom and output nets. The summing-node parasitic that the noise bench measures on the extracted stage, amplifier input included, is 325 fF at ff_cold and 338 fF at ss_hot (noise bench, summing_parasitic_ff).

![Amplifier core](doc/amplifier_core_layout.png)

![Capacitor array](doc/capacitor_array_layout.png)

## Run time

report.json gives the seconds of each check, not of each bench, so the table below gives the wall time of each ngspice run, read from its run folder, in the clean-clone `.ci/run` of commit 7accc63, which had the eight cores to itself.

| Bench | Runs | Wall time of all runs | Longest run |
|---|---|---|---|
| cmsweep | 4 | 73 min | 20 min (ff_cold) |
| startup | 4 | 64 min | 17 min (tt) |
| ramp | 4 | 58 min | 16 min (ff_cold) |
| steps | 4 | 48 min | 13 min (ff_cold) |
| offset | 40 | 37 min | 1.2 min |
| range | 40 | 26 min | 0.7 min |
| power | 1 | 7 min | 7 min |
| noise, open_loop, loop_gain, local_loops | 17 | 6 min | 0.7 min |

The culvane configuration's spec check took 43 min (2589 s), and each drawn block's configuration about 1.5 min (DRC 28 s and 21 s, LVS and extraction a few seconds), before the two planted circuit faults, which rerun the ramp at tt. The aim of 30 minutes is not met. The four long whole-stage benches take 243 of the 319 minutes of simulation, and the longest single run (cmsweep at ff_cold, 17 conversions) sets a floor of 20 minutes. Doubling the amplifier current and drawing the core made every whole-stage run longer than in the previous revision, where steps at tt took 6.2 CPU minutes. Shorter whole-stage decks (fewer settling conversions in cmsweep, a shorter deck for the two circuit faults) are the next step; none is made yet.

## Use

Two commands set up a fresh machine and run the stage:

    make sim      # steps and ramp at CORNER, VDD and T (default tt), for example make sim CORNER=ss VDD=1.08 T=-40
    make test     # the layout, signoff run on every configuration in signoff/, then the measurement tests

`make layout` builds the two GDS files that every run simulates extracted, `make cmsweep` runs the common-mode sweep, `make mc` the mismatch runs and `make crossings` the crossings. These commands install the Python packages of `requirements.txt` first. The raw files are read with spicelib from PyPI.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, KLayout's Python module (in `$PYTHON_EXE`, or `python3`) and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` prints one verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints first.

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
| signoff | the sign-off configurations of the stage and of the two drawn blocks, their locked limits and the pending list |
| tests | measurement tests on synthetic waveforms, and planted faults |
| doc | design review, design notes, plots made by measure/plot.py and layout/png.py |
| layout | one KLayout script a drawn block, and the picture script |
| sweeps | configurations of the crossings and the whole-stage mismatch run, outside CI |
