Design notes
============

Each entry is a failure met while the first transistor-level cut was built, with its cause and the fix. Figures come from schematic runs with ``signoff sim`` at the corner named.

Whole-stage operating point
---------------------------

The first whole-stage steps run at ss_cold stopped before time zero. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and every node went to nan. The CS1 top plates, the boot capacitors of the idle bootstrap switches and the booster input capacitors form islands that only capacitors reach, so the operating-point matrix is close to singular. A 1e12 ohm shunt on every node (``.option rshunt``) made the tt operating point converge, but not the ss_cold one. The whole-stage decks then kept the standard sequence and fell back on ``optran 1 1 1 10n 1u 0``, a 1 us transient with 10 ns steps, where it failed, and the steps run converged at the four corners. The comparator decks use ``.option noopiter`` for the same divergence.

At fs, 1.08 V, -40 C that fallback failed too, with 'timestep too small' at its first point, so the whole stage gave no figure there. The same deck's operating point converged with 2 ns steps, and also with a 1e10 or 1e9 ohm shunt. The fallback now takes 2 ns steps (``optran 1 1 1 2n 1u 0``). Taking the transient operating point at every corner (``optran 0 0 0 2n 1u 0``, the supplies switched on with the clock held low) was tried and dropped. In that state the p1 switches' boot capacitors are not charged, and when the clock starts vcm falls from 0.63 V to 0.50 V at tt and takes about 1 us to return, so every judged conversion of the steps run fell in the recovery. The first two conversions of each whole-stage run (five in cmsweep) are not judged. The startup bench ramps the supply from 0 V with the clock running.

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

The output common mode in amplify sat 43 mV (ss_hot) to 63 mV (ff_cold) above vcm, beyond the 30 mV allowance of the headroom budget. A breakdown of one steps conversion at tt, read from the summing node, the CS1 tops, the CS2 bottoms and the outputs around each phase edge, put it in four parts of one sign, all electrons left by NMOS switches that open onto floating plates. The X reset and refresh switches at the p1a edge and the inverter's trip point against the refreshed level gave about 15 mV, the input switches opening onto the CS2 bottoms at p1 about 11 mV, the S1 halves opening onto the CS1 tops about 8 mV, and the refresh charge on the far plates of CB about 5 to 10 mV. Dummy bootstrap switches on the join and refresh switches made it worse (68 mV and 74 mV at tt), because a dummy that opens pulls its own bootstrap charge.

The charge is now taken back by a 30 fF cap_cmim on each summing node whose other plate is driven by p2. A first version put 34 fF on the CS2 bottoms, driven by p2a, which did not add to the summing-node parasitic. It brought the offset to -1 mV at tt, but the CS2 bottoms follow the input common mode in sampling, so the capacitor carried a charge that followed it too, and the cmsweep shift rose to 13.3 mV at ff_cold. A review of that version also showed that p2a may rise before the input switches are off. The summing node sits at vcm in sampling, so a capacitor there carries no input common mode, and p2 rises after every input switch is off and falls after p2e. It adds 30 fF to the summing-node parasitic.

Noise at ff_cold
----------------

The noise figure at 85 C with the ff_cold process and capacitor corner is 0.1504 mV against 0.15 mV. The amplify-phase .noise term does not fall with more current, because the load and the feedback factor set the noise bandwidth. A 0.4 pF load on each inverter output narrows it, and a larger load would cost settling at ss_hot, where the time constant is already 4.8 ns. Raising CB from 8 pF to 10 pF would close the gap only with an X reset of 0.18 kohm or less, to keep the refresh time constant at 7 ns. This row stays open.

Common-mode sweep and start-up drift
------------------------------------

The first cmsweep run at ss_cold gave a shift of 23.6 mV. The three input common modes were taken one after another, and the stage had not settled: its operating point had come from the transient fallback, with every bootstrap switch open because no boot capacitor was charged yet, and the output common mode rose from 0.44 V to 0.60 V over the first 650 ns. The bench now settles for five conversions and then takes the three levels in turn, four conversions each, so that any remaining drift reaches them alike. The same run then gave 4.2 mV at ss_cold.

Gate stress of the booster park switch
--------------------------------------

The steps run prints the largest gate-source or gate-drain voltage of every bootstrapped switch device. It is 1.045 vdd at tt, 1.012 vdd at ss_cold and 1.007 vdd at ss_hot in the run of the README, against 1. A per-switch printout of an earlier ss_cold run points at the switch that parks the M3 gate at vcasn in p1 (1.092 V at a vdd of 1.08 V). A 420 ns rerun of the same deck with the nodes of that switch saved shows its gate going 52 mV below vss as the switch opens, while the booster holds the M3 gate near 0.94 V (0.988 V across the device in that short run). When closed, the switch sees 0.91 V from gate to source. The excess in the full run is most likely the same undershoot with the M3 gate closer to vdd, but the full run did not save these nodes. The CF reset switches come next at 1.05 V. Damping the gate discharge of the bootstrap switch, or a clamp on the booster output, are the next steps. The row is open.

Noise integration in ngspice
----------------------------

ngspice's ``onoise_total`` came out orders of magnitude too high for the noise bench, and also for a plain RC network with a known answer. The noise bench integrates the output noise density itself.

Open items
----------

The block runs left these points open. None of them is judged by a row yet.

- The capacitor array has no ground port, so its wire estimates go to the substrate node and its dummies cannot appear in the schematic. The drawn array needs one, which changes its port list.
- At ss_cold the latch kickback pulls the grounded comparator bottom plates about 11 mV below vss for a few hundred picoseconds, so a tracking PMOS sees vdd + 11 mV from gate to drain. The comparator top plates rise about 27 mV above vdd when their hold switches open. The switch_stress row covers only the bootstrapped switches.
- Each comparator draws about 60 fC a side from the stage input at the start of p1, when its bottom plates return from vss. It settles long before p1a, but it loads the input driver.
- vcasn and the node A target share one bias branch, so charge pushed into vcasn by the park switches also moves the node A target.
- p2 is high for about 50 ns and p1 for 46 ns to 48 ns, against about 47 ns each in the plan, because p2 is the delayed clock.
