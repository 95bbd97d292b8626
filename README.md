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

RESULTS_TABLE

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
| doc | design review, design notes |
