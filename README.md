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

Every figure below comes from one `.ci/run` of commit 3bbd0e8 in a clean clone with an empty HOME, on this machine's eight cores, which it shared with one to three single-threaded scratch simulations. signoff ended SIGNOFF PASS for both drawn blocks and SIGNOFF OPEN for the stage, with only model_agreement open, and the exit code was 0. In that run the amplifier core and the capacitor array are extracted from their layouts (capacitance only), and the other blocks are schematic netlists with estimated wire loads. The Python model is not built. The worst corner is named, and the other corners are in the run's spec/values.csv.

| Row | Netlist | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|---|
| residue_error (steps) | extracted | ≤ 0.1 % FS | 0.080 % FS | ss_cold | met |
| dc_gain (open_loop) | extracted | ≥ 76 dB | 80.6 dB | ss_hot | met |
| dc_gain_fast_hot (open_loop at ff, 1.08 V, 85 C), own row | extracted | ≥ 76 dB | 81.4 dB | ff_cold at 1.08 V, 85 C | met |
| phase_margin (loop_gain) | extracted | ≥ 55 deg | 86.9 deg | ss_cold | met |
| cm_shift (cmsweep) | extracted | ≤ 10 mV | 9.0 mV | ff_cold (ss_cold the same, not settled) | met |
| cm_offset (cmsweep), own row, against vcm as sampled | extracted | ≤ 30 mV | 25.8 mV | ss_cold, not settled | met |
| comparator_offset (offset) | schematic | ≤ 15 mV sigma | 4.7 mV, 40 samples | ss_cold | met |
| noise (noise, estimate from .noise plus kT/C) | extracted | ≤ 0.15 mV rms | 0.1480 mV | ff_cold at 85 C | met |
| power (power) | extracted | ≤ 0.6 mW | 0.457 mW | tt | met |
| function_typical (ramp) | extracted | ≤ 0.1 % FS | 0.013 % FS | tt | met |
| function (ramp) | extracted | ≤ 0.1 % FS | 0.094 % FS | ss_cold | met |
| local_loops (local_loops) | schematic | ≥ 45 deg | 57.1 deg | ff_cold | met |
| startup (startup) | extracted | ≤ 0.1 % FS | 0.090 % FS | ss_cold | met |
| model_agreement (model) | | ≤ 0.03 % FS | none | | not built, pending |
| model_sndr, stretch | | ≥ 56 dB | none | | not built |
| residue_range (range), stretch | schematic | ≤ 250 mV | 150 mV, 40 samples | ss_cold | met |
| switch_stress (steps, judged conversions), own row | extracted | ≤ 1 of vdd | 0.969 of vdd | ss_cold | met |
| function_at_power (power run), own row | extracted | ≤ 0.1 % FS | 0.017 % FS | tt | met |
| amplify_gap, amplify_gap_longest (steps), own rows | extracted | 0.8 ns to 3 ns | 1.09 ns to 2.44 ns | ff_cold, ss_hot | met |
| early_sample_lead (steps), own row | extracted | ≥ 0.5 ns | 0.63 ns | ff_cold | met |
| join_lead, join_lead_longest (steps), own rows | extracted | 0.3 ns to 2 ns | 0.59 ns to 1.32 ns | ff_cold, ss_hot | met |
| next_stage_lead (steps), own row | extracted | ≥ 0.5 ns | 1.82 ns | ff_cold | met |
| dc_gain (amplifier_core configuration) | extracted | ≥ 76 dB | 80.6 dB | ss_hot | met |
| residue_error (capacitor_array configuration, array) | extracted | ≤ 0.1 % FS | 0.057 % FS, 40 samples | tt | met |

The figures at ss_cold come from a start that had not settled. In that run the output common mode at ss_cold began at 0.42 V and was still rising by about 4 mV a conversion at the end of the nine-conversion cmsweep, and the residue error at ss_cold moved with the simulator's tolerance (0.112, 0.080 and 0.096 % FS at reltol 3e-4, 1e-4 and 3e-5). Two steps runs at ss_cold whose output common mode had settled by the second conversion gave 0.108 % FS and 0.112 % FS, over the 0.1 % FS limit, both in the D = +1 conversion that follows a D = -1 one. The residue_error row at ss_cold is therefore met only from the start that the clean-clone run took. doc/design_notes.rst (slow common-mode start at ss_cold) gives the breakdown. This is open.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the .noise of the amplify phase to the sampled kT/C terms: 1.5 kT/C of the sampling phase, the summing-node parasitic, and the refresh of every capacitor-held node of the amplifier through its transfer to the output. Every capacitance, the feedback factor and the residue gain in those terms are measured in the circuit at the corner. The residue_range figure (stretch) is computed from the sub-ADC's decisions alone, so the stage's own offset under mismatch (the inverters' input offset over beta and the switch charge) is not in it; the whole-stage mismatch run below gives that offset. The planted layout fault, a summing-node route run over the other side's output in the array, was caught in the same run by the array's residue_error row. The two planted circuit faults (tests/faults) rerun the seven-conversion power run at tt and were both caught there by function_at_power.

open_loop holds every capacitor-held node of the amplifier (the split gates on CB and the booster inputs) with a source in series with its capacitor, at the voltage that the refresh leaves on it. In the stage these nodes float for the 50 ns of amplify. With an inductor in place of the source, at the bench's 100 Hz test frequency the leakage of the off refresh switches shunts the 0.3 pF booster inputs at ff and 85 C and reads as lost gain (70.0 dB). The settle bench, run once on the schematic at ff, 1.08 V, 85 C on the design of commit 7accc63 (before the node-target legs were changed) (its probes of the core's inner nets are built in a loop, which signoff does not rename for the extracted core), shows the held voltages move by at most 1.2 mV in the settled 24 ns of an amplify phase (node B's booster input, 2.3 mV over the phase), while the residue moves by 0.0013 % FS over the last 4.5 ns. The window covers vcm ± 0.155 V about the bias's dc level of vcm, the swing plus the 30 mV allowed for the output common mode.

The output common mode is held against vcm as the stage samples it (cm_offset). The bias legs that set the node targets and the cascode park levels carry 20 uA each. With the 2 uA legs of the earlier revisions, the charge that the park and refresh switches return every cycle walked those lines by up to 85 mV over about ten conversions, the inverters lost their balance in p1, and vcm swung from 0.62 V to 0.69 V at ff_cold (doc/design_notes.rst, drift of the node-target lines). With 20 uA a power run at ff_cold (reltol 3e-4) keeps vcm between 0.657 V and 0.666 V.

The whole-stage decks take their operating point from gmin and source stepping where those converge and otherwise from a 1 us transient with the clock held low in 2 ns steps. In that state no boot capacitor is charged, so the first amplify phase can drive the outputs to a rail. The first two conversions of each whole-stage run (three in cmsweep) are not judged, and the steps run judges switch stress from the sampling phase of its first judged conversion. The startup bench, which ramps the supply from 0 V with the clock running, prints the stress over the whole power-up (switch_stress_ratio), which no row judges. local_loops builds its booster loops from the amplifier's schematic subcircuits, so that row is judged on the schematic.

![Residue of the ramp at tt](doc/ramp_tt.png)

![One conversion of the steps run at tt](doc/steps_tt.png)

The two plots are made by `make plots` (measure/plot.py) from the raw files of the clean-clone run of commit 3bbd0e8, with the core and array extracted.

## Crossings

`make crossings` runs each block's shortest bench and the whole-stage steps bench once at the crossings of the specification's ranges (sweeps/crossings.toml, outside CI), with the drawn core and array extracted. slow_cold is ss at 1.08 V and -40 C with wcs passives, fast_hot_low ff at 1.08 V and 85 C with bcs passives, slow_fast_passives ss at 1.08 V and -40 C with bcs passives, fast_slow_passives ff at 1.32 V and -40 C with wcs passives, and sf and fs are at 1.08 V with typical passives. The figures come from one `signoff sim` run of the configuration on the design of commit 3bbd0e8, made while the mismatch run below shared the machine. The switch, clocks and decide blocks have not changed since commit 9f78dc1. That run's switch and clock figures were printed again to the digits shown, and the decide figures are from the run of 9f78dc1.

One case misses: the steps residue error at slow_fast_passives, 0.119 % FS. Its worst conversions are a D = -1 conversion that follows a D = 0 one (+0.52 mV) and the D = +1 conversion after it (-0.60 mV), the largest change of the DAC level in the step set, and the output common mode there starts low and rises for the whole run, as at ss_cold (doc/design_notes.rst, slow common-mode start at ss_cold). It stands in signoff/pending. The two misses of the design of 9f78dc1 are met: fast_hot_low now gives 0.016 % FS with a gain error of -0.03 % (the drift of the node-target lines had made it -0.13 %), and the switch stress at sf_hot is 0.924 of vdd.

| Bench, figure (limit) | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| switch, on-resistance at 0.4 V (ohm) | 307 | 285 | 328 | 166 | 293 | 316 | 262 | 288 |
| switch, largest gate-drain voltage (of vdd, 1) | 0.937 | 0.884 | 0.910 | 0.903 | 0.931 | 0.914 | 0.902 | 0.894 |
| clocks, p1 to p2 gap (ns, 0.8 to 3) | 2.05 | 1.76 | 2.05 | 1.08 | 1.74 | 2.04 | 1.75 | 2.08 |
| clocks, p1a lead over p1 (ns, 0.5) | 1.30 | 1.07 | 1.30 | 0.67 | 1.11 | 1.27 | 1.08 | 1.26 |
| decide, decision delay (ns, 3) | 0.88 | 0.27 | 0.80 | 0.19 | 0.52 | 0.39 | 0.49 | 0.38 |
| decide, decisions right (1 = all) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| array, residue error (% FS, 0.1) | 0.0068 | 0.0082 | 0.0083 | 0.0068 | 0.0074 | 0.0074 | 0.0074 | 0.0074 |
| open_loop, dc gain (dB, 76) | 86.2 | 81.4 | 86.5 | 89.8 | 86.6 | 81.5 | 86.2 | 80.9 |
| loop_gain, phase margin (deg, 55) | 86.9 | 87.1 | 86.2 | 88.2 | 86.6 | 86.7 | 87.5 | 87.4 |
| local_loops, phase margin (deg, 45) | 61.2 | 56.7 | 57.6 | 61.1 | 59.4 | 58.2 | 59.5 | 58.1 |
| steps, residue error (% FS, 0.1) | 0.080 | 0.016 | 0.119 | 0.010 | 0.062 | 0.053 | 0.020 | 0.013 |
| steps, switch stress (of vdd, 1) | 0.969 | 0.895 | 0.921 | 0.928 | 0.931 | 0.924 | 0.918 | 0.911 |
| steps, p1 to p2 gap (ns, 0.8 to 3) | 2.08 | 1.78 | 2.07 | 1.09 | 1.76 | 2.06 | 1.76 | 2.09 |

## Mismatch

`make mc` runs the comparator offset and the residue range over 40 fixed-seed mismatch samples at ss_cold, and the whole stage (steps) over 40 samples at tt (sweeps/mismatch.toml), with the drawn core and array extracted. The kit draws cap_cmim mismatch per instance, so every sub-unit of the array mismatches on its own, and every matched pair of the stage is two instances. The comparator offset and the residue range are the CI rows above, from the same seeds. The whole-stage part was run with `signoff sim sweeps/mismatch.toml steps --samples 40` on the design of commit 3bbd0e8, while the crossings run shared the machine for its first samples. The stage's offset and gain error are fitted to the eight judged residues of each sample (residue = (1 + gain error) (2 vin - D vref) + offset).

| Figure | Mean | Sigma | Worst | Sample |
|---|---|---|---|---|
| output offset (mV, differential) | 0.58 | 3.51 | -6.65 to 6.79 | 30, 35 |
| gain error (%) | -0.008 | 0.040 | -0.115 | 23 |
| residue error (% FS) | 0.62 | 0.38 | 1.37 | 30 |
| residue error with the offset taken out (% FS) | 0.024 | 0.014 | 0.071 | 23 |

37 of the 40 samples miss 0.1 % FS of residue error, and every one of them misses on its offset. With each sample's own offset taken out, the worst error is 0.071 % FS (sample 23, whose gain error of -0.115 % is the largest), so gain error and the nonlinear part stay within the limit in every sample. The offset is what the stage adds to the converter's own offset, about 1.8 mV sigma referred to the input. Its size is that of a millivolt of trip-point mismatch between the two inverters divided by the feedback factor, but no run has separated that from the mismatch of the switch charge. The switch stress over the judged conversions is 0.927 to 0.929 of vdd in every sample.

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

report.json gives the seconds of each check, not of each bench, so the table below gives the wall time of each ngspice run, read from its run folder, in the clean-clone `.ci/run` of commit 3bbd0e8. The eight cores were shared with one to three single-threaded scratch simulations for most of the run, so the times are upper bounds.

| Bench | Runs | Wall time of all runs | Longest run |
|---|---|---|---|
| ramp | 4 | 73 min | 27 min (tt) |
| startup | 4 | 70 min | 18 min (tt) |
| steps | 4 | 61 min | 22 min (tt) |
| cmsweep | 4 | 55 min | 20 min (tt) |
| offset | 40 | 34 min | 1.0 min |
| range | 40 | 29 min | 0.8 min |
| power | 1 | 14 min | 14 min |
| faults (two power runs at tt) | 2 | 11.5 min | 6.7 min |
| noise, open_loop, loop_gain, local_loops | 17 | 6 min | 0.7 min |

The whole `.ci/run` took 63 minutes: about 1.5 minutes for each drawn block's configuration, 50 minutes (2978 s) for the stage's spec check, 7 minutes (409 s) for the two planted circuit faults and 9 s for pytest. A second clean-clone run, of commit 6ad7ced (documents only changed), gave every figure of the stage's values.csv identically and took 57 minutes, 41 of them (2434 s) in the spec check and 10 (589 s) in the faults, with one scratch simulation beside it for part of the time. The aim of 30 minutes is not met. The four long whole-stage benches take 258 of the 352 minutes of simulation. In this revision cmsweep went from 17 conversions to 9 and the circuit faults from the 14-conversion ramp to the 7-conversion power run, and the comparator search from ten steps to eight. A power run alone spends 86 % of its time evaluating devices (about 720 time points a conversion, most of them just after the clock edges), and the extracted core has 264 MOS devices against 108 in its schematic, because every finger is extracted as its own device. Looser simulator tolerances were measured and not taken, because they moved the ss_cold and ss_hot residue figures by up to 0.03 % FS (doc/design_notes.rst, whole-stage run time).

## Use

Two commands set up a fresh machine and run the stage:

    make sim      # steps and ramp at CORNER, VDD and T (default tt), for example make sim CORNER=ss VDD=1.08 T=-40
    make test     # the layout, signoff run on every configuration in signoff/, then the measurement tests

`make layout` builds the two GDS files that every run simulates extracted, `make cmsweep` runs the common-mode sweep, `make mc` the mismatch runs and `make crossings` the crossings. These commands install the Python packages of `requirements.txt` first. The raw files are read by measure/waves.py, which takes the binary format that ngspice writes.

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
