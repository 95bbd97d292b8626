* The cells of bench model
* amplifier_core, extracted by the project
* amplifier_core
.subckt amplifier_core xp xn outp outn vdd vss
.ends amplifier_core
* bias
.subckt bias iref vcm vdd vss
.ends bias
