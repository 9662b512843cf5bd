# Logic run with one sample too many

After the bank fit took its second swing term, the logic bench failed its beyond_bottom case at typical with "samples are not 4.55188e-09 s apart". The case's reference period comes from the fitted frequency of code 31 at 0 V, so it moved with the fit, and the run's stop time is a whole number of those periods.

The deck printed the step and the stop to seven digits each. The printed stop then lay 1.04 ps beyond the last whole step, and ngspice wrote one more sample there, which the trace reader rejects. Earlier periods had rounded the same way in both numbers by chance.

The deck now prints the stop as the printed step times the number of samples (model/cosim_deck.py), and a test holds that period. With it the logic bench met every case at typical (`signoff sim signoff/sarfwd.toml logic --corner typical`, run /work/runs/logic2, schematic blocks with the model fitted on the extracted core): 0 failures in 11 cases.
