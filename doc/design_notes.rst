Design notes
============

Each entry is a failure met while the first transistor-level cut was built, with its cause and the fix. Figures come from schematic runs with ``signoff sim`` at the corner named.

Whole-stage operating point
---------------------------

The first whole-stage steps run at ss_cold stopped before time zero. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and every node went to nan. The CS1 top plates, the boot capacitors of the idle bootstrap switches and the booster input capacitors form islands that only capacitors reach, so the operating-point matrix is close to singular. A 1e12 ohm shunt on every node (``.option rshunt``) made the tt operating point converge, but not the ss_cold one. The whole-stage decks now keep the standard sequence and fall back on ``optran 1 1 1 10n 1u 0``, a 1 us transient with 10 ns steps, where it fails. The steps run then converged at all four corners. The comparator decks use ``.option noopiter`` for the same divergence.

Whole-stage run time
--------------------

The first steps run at tt took 21 minutes of CPU for 1 us of simulated time with a 20 ps step limit (53,840 time points). The 20 ps limit was dropped for a 0.5 ns print step, and the next stage's bottom-plate phase comes from a bench pulse instead of a second clock generator. The same run then took 6.3 minutes, and the eight residues agreed with the 20 ps run within 6 uV.

Bootstrap switch gate stress
----------------------------

With a fast gate pull-up the main device of the bootstrap switch reached a gate-drain voltage of 0.99 vdd at ss_cold when terminals a and b were 0.25 V apart at closing. The pull-up device is now weak, so the gate rises over about 1 ns while the two terminals equalise, and the worst gate-drain voltage in the switch bench is 0.94 vdd.

Bootstrap charge on floating terminals
--------------------------------------

The boot capacitor's bottom-plate pull-down drew 12.4 fC out of terminal a at each opening. That charge lands on the floating CS1 top plates through S1. A 0.3 um by 1 um device halves it (5.8 fC). S1 and S2 are each two bootstrap switches in series, each bootstrapped from its own plate, so that the charge of both halves lands equally on the two sides.

Comparator charge transfer
--------------------------

The comparator bottom plates were first joined to each other in p2a with transmission gates. At ss_cold a gate at 0.54 V has almost no overdrive, the transfer took about 1.5 ns, Cin and Cref settled at different rates, and the trip point moved by 5.6 mV. The bottom plates are now taken to vss by NMOS devices in p2a. The transfer ends in 0.2 ns and the nominal trip point is within 0.1 mV of 62.5 mV at tt, ss_cold and ff_cold. The top-plate level then follows the input common mode by about 0.07 V for 0.1 V, which the latch tolerates.

Comparator output load
----------------------

A single inverter on each latch output let 20 fF of load move the trip point by 3.9 mV through its Miller capacitance. Three stdcell inverters now follow each latch node, and the same load moves the trip point by less than 0.08 mV.

Output common-mode offset
-------------------------

The output common mode in amplify sits 39 mV to 50 mV above vcm (steps and settle benches at tt and ff_cold), beyond the 30 mV allowance of the headroom budget. Channel and bootstrap charge from the X reset, S1, S2, the p2a switches and the input switches all add to it, and the refresh and park switches pull the bias lines 10 mV to 50 mV off their DC values each cycle. The offset is not fixed yet. It stays inside the output window at every corner in the steps runs, and the open_loop gain figure is taken about the operating point that includes it. Stiffer park and refresh lines and a compensating dummy on X are the next steps.

Noise at ff_cold
----------------

The noise figure at 85 C with the ff_cold process and capacitor corner is 0.1504 mV against 0.15 mV. The amplify-phase .noise term does not fall with more current, because the load and the feedback factor set the noise bandwidth. A 0.4 pF load on each inverter output narrows it, and a larger load would cost settling at ss_hot, where the time constant is already 4.8 ns. Raising CB from 8 pF to 10 pF would close the gap only with an X reset of 0.18 kohm or less, to keep the refresh time constant at 7 ns. This row stays open.

Common-mode sweep and start-up drift
------------------------------------

The first cmsweep run at ss_cold gave a shift of 23.6 mV. The three input common modes were taken one after another, and the stage had not settled: its operating point had come from the transient fallback, with every bootstrap switch open because no boot capacitor was charged yet, and the output common mode rose from 0.44 V to 0.60 V over the first 650 ns. The bench now settles for five conversions and then takes the three levels in turn, four conversions each, so that any remaining drift reaches them alike. The same run then gave 4.2 mV at ss_cold.

Gate stress of the booster park switch
--------------------------------------

The steps run prints the largest gate-source or gate-drain voltage of every bootstrapped switch device. It is 1.011 vdd at ss_cold and 1.006 vdd at ss_hot, against 1. A per-switch printout of the ss_cold run points at the switch that parks the M3 gate at vcasn in p1 (1.092 V at a vdd of 1.08 V). The booster drives that gate anywhere between the rails in amplify, so the excess is most likely the M3 gate near vdd while the gate of the open park switch is kicked below vss. The node waveforms of that switch were not saved in the run, so this has not been read from them. The CF reset switches come next at 1.05 V. A clamp on the booster output or a park switch that is not bootstrapped from vcasn are the next steps. The row is open.

Noise integration in ngspice
----------------------------

ngspice's ``onoise_total`` came out orders of magnitude too high for the noise bench, and also for a plain RC network with a known answer. The noise bench integrates the output noise density itself.
