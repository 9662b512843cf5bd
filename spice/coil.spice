.subckt coil tp tn vdd

* HALVES
* Two uncoupled 0.9 nH halves make the 1.8 nH differential coil and put vdd exactly at the
* symmetry point, where the tail current returns.
Lp tp mid_p 0.9n
Rp mid_p vdd 3.393          ; Q = 10 at 6 GHz, 685 Ohm parallel across the coil
Ln tn mid_n 0.9n
Rn mid_n vdd 3.393

* SUBSTRATE
* The substrate resistors return to the global ground (node 0) because the coil has no vss pin.
Cox_p tp sub_p 20f
Rsub_p sub_p 0 300          ; costs about 5% of the coil's parallel resistance at 6 GHz
Cox_n tn sub_n 20f
Rsub_n sub_n 0 300

.ends coil
