Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan and who worked concrete cases through it by hand. A second reading of the plan and the specification added cases 11 to 14. Each case is listed with the fix that the design carries and the bench or run that covers it. Where a case is not yet covered by a run, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - p2a took the floating CS1 plates to vcm instead of the summing node. At tt with vin = +0.2 V and D = +1 the CS1 charge goes into the vcm buffer and the stage has a gain of one (0.20 V against 0.15 V, 10 % FS).
     - serious
     - p2a joins each CS1 top plate to its own summing node while the CS1 bottoms float. It rises after p1 has fallen and 0.3 ns to 2 ns ahead of p2, and stays closed to the end of p2.
     - steps and ramp at every corner, cmsweep at every corner. The phase order is checked by the measurement of every whole-stage bench.
   * - 2
     - At ss_cold, switches near mid-supply have almost no overdrive. A long switch carries a channel charge that follows the input common mode, and a doubled clock stresses a 1.65 V oxide at ff_cold.
     - serious
     - Every switch near mid-supply is a minimum-length NMOS with a constant-VGS bootstrap. S1 and S2 are equal. No device sees more than vdd between gate and source or drain.
     - cmsweep at every corner. The steps bench prints the largest gate-source and gate-drain voltage of every bootstrapped switch device as a share of vdd, held to 1 at every corner by the switch_stress row. That row is missed at tt (1.045), ss_cold (1.012) and ss_hot (1.007) and stands in signoff/pending.
   * - 3
     - Channel charge left on X by a large reset switch raises the output common mode by 0.11 V at ss_hot, past the top of the output window.
     - serious
     - Minimum-length bootstrapped X switches with half-size dummies, vcm at vdd/2, and a 30 mV allowance for the output common-mode offset in the headroom budget.
     - steps and open_loop at ss_hot. cmsweep prints the absolute output common mode and its offset from vdd/2.
   * - 4
     - In common mode the feedback factor rises to 0.43 and the load falls to 0.9 pF, so the loop crosses over at about twice the differential frequency. With two poles at 150 MHz the margin is about 17 degrees.
     - serious
     - Non-dominant poles above about 350 MHz. loop_gain breaks the loop in both modes with the real S2 and next-stage switches and reports the lower margin.
     - loop_gain at every corner (phase_margin row), steps for ringing.
   * - 5
     - The 5 pF level-shift capacitors did not settle in p1 through long switches. At ss_cold a 70 fC kick relaxes with about 30 ns, which leaves about 1 % FS of gain error.
     - serious
     - Bootstrapped minimum-length refresh switches of about 0.5 kohm, so that CB (R_refresh + 2 R_X) stays at 7 ns or less at ss_cold.
     - steps at ss_cold (residue_error row).
   * - 6
     - The residue budget had no line for capacitor ratio and wiring coupling. One summing-node route crossing 20 um of another net adds 1.4 fF, or 0.09 % FS.
     - serious
     - A 0.02 % FS line for ratio and wiring. Each summing net runs only over its own units or a grounded shield, and the extracted capacitances to X are checked.
     - Not covered yet. The drawn capacitor array, its configuration of kind analog and the steps run on the extracted array are still to be built, and stand in signoff/pending.
   * - 7
     - The booster reset level lay far from the cascode gate level, so at ff_cold the M4 gate slews about 8 ns at each p2 edge.
     - moderate
     - Each cascode gate is parked in p1 at a replica of its operating level, and each booster input capacitor is refreshed between the booster bias and its node target.
     - steps at ff_cold and tt, startup.
   * - 8
     - The comparator skew term was half its real value (7.9 mV per ns for a full-scale 5 MHz tone) and the skew was unbounded.
     - moderate
     - Each comparator has its own top-plate switch opened by p1a, the same edge that samples the stage.
     - offset and range at ss_cold, ramp at every corner.
   * - 9
     - The noise table had a unit error and no booster refresh term.
     - moderate
     - The table is kept in units of 1e-9 V^2, the booster capacitors are 0.1 pF or more and their term is counted.
     - noise at every corner at 85 C.
   * - 10
     - The simulation time counted one whole-stage run per corner.
     - moderate
     - cmsweep runs its three input common modes in one deck, reltol is set in the configuration, and the first whole-stage runs at tt and ss_cold were timed.
     - CI wall time in the README, with the run that made it.
   * - 11
     - With no level for D = 0, CS1 bottoms that are merely joined let the floating top-plate charge drift with the input common mode. After 50 conversions at D = 0 with vcm + 0.1 V at the input and 30 fF at the bottom plates, the next D = +1 or -1 moves the output common mode by 86 mV.
     - serious
     - D = 0 drives both CS1 bottom plates to vcm, so the floating node returns to the same charge every cycle.
     - cmsweep at every corner, where two conversions at D = 0 come ahead of D = +1 and D = -1 at each input common mode. A run of 50 conversions at D = 0 was not made.
   * - 12
     - Nothing made the next stage take the residue before the amplify phase ends. A next stage that opens its top plates on the clock edge that also ends p2 samples a disturbed residue whenever p2 falls first.
     - serious
     - The clock generator exports p2e, which falls at least 0.5 ns before p2 and p2a. The next-stage load of every whole-stage bench opens its top plates on p2e, and the residue is read at that edge.
     - The measurement of every whole-stage bench fails when p2e does not fall before p2 and p2a, and the next_stage_lead row holds the lead to 0.5 ns at every corner.
   * - 13
     - The latch was strobed before the sampled input could reach it. With the top plates held at a fixed level and the bottom plates left on the input, the latch sees only its own offset.
     - serious
     - p2a moves the input and reference bottom plates of each comparator after p1 has fallen, and the strobe rises after p2a. The plates are taken to vss rather than joined, because a join at mid-supply has almost no gate drive at ss_cold. Only the differential top-plate charge sets the decision, so the threshold stays at vref/4.
     - decide at every corner, ramp at every corner.
   * - 14
     - The noise sum left out the summing-node parasitic (kT Cp/(2 C^2), 1.1e-9 V^2) and undercounted the booster refresh term (0.6e-9 V^2, not 0.3e-9 V^2). With 10 % smaller capacitors at the bcs corner, the full sum is about 155 uV.
     - moderate
     - The noise bench adds kT Cp/(2 C^2) with Cp taken from the circuit (about 0.37 pF) and the booster term for its 0.3 pF capacitors. CB was raised to 8 pF.
     - noise at every corner at 85 C. The row is missed at ff_cold (0.1504 mV) and stands in signoff/pending.
