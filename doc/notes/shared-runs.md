# Decks shared between the benches of one sign-off run

## What failed

The whole `.ci/run` must stay within 150 CPU minutes (finding G3). Four clean-clone runs of the same decks took 128.4 to 188.7 CPU minutes, and the run of ffe4fbc missed the budget at 171.5. The same vco transient (vco_tran_c10 at typical) took 26.2, 22.2, 12.6 and 16.6 CPU s in those four runs, so the machine's own speed moves every figure by up to a factor of two, and a budget met only at the faster speeds is missed at the slower ones.

## Cause

Every bench fits the blocks that its own rows need at its own corner, and several benches need the same ones. In the run of ffe4fbc, with the title line and the run folder's path left out, these decks were the same in more than one bench:

- at typical, the bank fit's survey transients, the divider chain, the pump currents, charge balance and duty runs, the filter and hold, and the window and phase-window thresholds in the model, logic and drift benches (the loop bench shares the pump and filter fits);
- at every corner, the lock band's guide transients and its full curve in the loop, pump and cycles benches.

These repeats cost 14.6 CPU minutes there. The faults rerun whole benches on a copy of the project: the pump fault reruns the model bench at three corners (19.1 CPU minutes), although its patch reaches only the decks with the pump in them, and the logic fault reruns the logic bench's fits (4.4 of its 8.0), although its patch is in the logic alone. Their decks without the pump, or without the logic, cost about 18 CPU minutes.

ngspice gives the same bytes for the same input: vco_tank_c13.txt of the pump, cycles and loop benches at typical had one checksum in that run.

## Fix

benches/shared_runs.py, used by simrun.run when SARFWD_SHARED_RUNS names a folder. .ci/run empties that folder before each sign-off run and hands it to signoff, which passes it on to the benches and to the faults' copies. After a clean run a deck's log, stderr and every file it wrote in its run folder are kept under the deck's fingerprint. A bench that builds the same deck later takes those files instead of simulating it. A lock on each fingerprint makes a second bench wait while the first one simulates it. A run that fails is not kept.

The fingerprint is everything that reaches ngspice: the deck without its title line, and every file it names by absolute path, by content (the kit's own files by path, size and time, the compiled models by their bytes). It also holds the subcircuits of the bench's netlist that the deck instantiates, directly or through other subcircuits, and the netlist's statements outside any subcircuit. A kit cell that the netlist repeats for each block counts once. The start-up file and the ngspice program count too. The project's root is left out, so a fault's copy shares a deck whose subcircuits its patch does not touch. The pump fault's copy thus simulates its pump again, but not the oscillator. The bench's netlist lists different cells in different benches, so the netlist as a whole cannot be the key. A netlist that cannot be parsed into subcircuits counts whole, which can only make the key stricter.

Without SARFWD_SHARED_RUNS, as in `signoff sim` and hand runs, every deck is simulated.

Each bench prints shared_decks and shared_cpu_minutes (the CPU time that those decks took where they ran), and deck_cpu.txt names the run that each shared deck came from. A bench's own cpu_minutes now depends on which bench reached a deck first.

tests/test_shared_runs.py checks the fingerprint against two project roots, an unused subcircuit, a nested one, the header, a compiled model, a kit file, a repeated kit cell and a netlist that cannot be parsed. It also runs ngspice twice through simrun.run and checks that the second bench takes the first one's files, and that a failed run is not kept.

## Check

`signoff sim` of the cycles and the loop bench at typical, started together with one shared folder, shared the four lock-band transients (c8, c16, c24 and c13). The loop bench took them from the cycles bench's run.

The clean-clone run of .ci/run on a4a48a7 (run E) gave the same spec table and values.csv as the run of ffe4fbc (run D) without sharing, byte for byte, and both faults were caught as before. It shared 151 decks, which had cost 32.2 CPU minutes where they ran, and took 148.9 CPU minutes in all:

| Bench | Decks taken | Their CPU minutes where they ran |
|---|---|---|
| loop (three corners) | 35 | 5.7 |
| cycles (three corners) | 12 | 3.0 |
| pump (three corners) | 9 | 1.0 |
| logic | 18 | 3.8 |
| drift | 17 | 3.8 |
| fault pump_mirror_ratio (three corners) | 42 | 11.0 |
| fault logic_trial_bit | 18 | 3.8 |

The model and vco benches took none, because they reached their decks first or build decks of their own.

The clean-clone run of 17313b5 (run F, with only a cleanup of simrun's error check and of these tests after run E) gave the same values.csv again and shared the same 151 decks, worth 35.9 CPU minutes there. It took 155.4 CPU minutes in all, because the machine ran slower: the same vco transient took 26.4 CPU s against 20.4 in run E. Sharing alone therefore does not hold the budget of 150 on the slowest machines seen; unshared, run F's work would have taken about 191.

The clean-clone run of 297e237 (run G, the same benches as run F, with only documents changed) shared the same 151 decks, worth 13.4 CPU minutes there, and took 65.7 CPU minutes in all on a faster machine: the same vco transient took 8.0 CPU s against 26.4 in run F. Its values.csv gives every row the figure of run F at the README's precision; run F's file was not kept on that machine, so no byte comparison was made. Run G meets the budget of 150 on its machine, but the same work took 155.4 on run F's machine, so the speed of the machine still decides whether the budget is met. The run of 9e01268 (run H, after a cleanup of these tests) on the same faster machine gave run G's values.csv byte for byte, shared the same 151 decks, worth 12.5 CPU minutes, and took 66.9 CPU minutes in all.

## Not done

Sharing between the vco bench and the fits would need the same points in both. The vco bench's guide runs five tuning points with the stress measures, and the bank fit runs three. Aligning them would move the fits, so it was left as it is.
