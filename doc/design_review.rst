Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements, the plan and the locked limits. Each finding below gives the
failing case, its severity, the fix taken into the design (or the reason for
none) and the test or run that covers it. Status says whether that test exists
in the project today. The runs named here are those of the clean-clone sign-off
runs of commits 52b8b48, 17313b5, 297e237 and 9e01268 for the findings up to G3, and of f319db9 for G1, G2 and G4 to H7, with the oscillator core extracted from its layout. Findings R1 to R14 come from the first review. S1 and S2
come from a second reading of the plan, in which nothing was simulated. F1 to
F8 come from a review of the first closed loop, which read every netlist and
bench and ran one preset case of its own. G1 to G7 come from a review of the
drawn core and the logic, which ran a clean-clone sign-off of its own. H1 to H7
come from a review of the room made in CI, which ran the pump's balance deck
with a current probe at its output. I1 to I5 come from a review of the
finished specification, which ran the model bench at the temperature ends and
with rhigh and rppd at opposite ends of their spread, and K1, K2, K3 and K5
from a review of the plan for the temperature range, which ran one varactor of
the top slice and the tail diode's Vgs; their runs are the clean-clone
sign-off run of 8a1b615 and `make crossings` on the design of commit 7512e5d.
L1 to L5 come from a review of the work on the temperature range at commit
0f431b2, which ran the sample-and-hold's step test, the vco bench's
seven-point sweep with and without 40 ns of settling, the vco bench at ss and
1.26 V with both passive corners, vg2's generator alone and the CI ledger;
their runs are the hand and bench runs named in doc/notes/sh-switch-pulse.md,
doc/notes/vco-gate-bias-settling.md, doc/notes/vco-gate-stress-high-supply.md
and doc/notes/bias-vg2-headroom.md, `make crossings` on the final design and
the clean-clone sign-off run named in the README.
I6 (from the review of the finished specification) and K4 (from the review of
the plan for the temperature range) concern the sampling instant, and their
runs are the timing bench's in the clean-clone sign-off run named in the
README. The findings on the noise budget (J1 to J5) are not listed yet,
because the noise budget has not been reworked for them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by (status)
   * - R1
     - With 400 uA, 6.8 kOhm, 30 pF and 1.5 pF the sampled loop reaches about
       5.0 MHz at 190 MHz/V and 6.3 MHz at fast, above the 5.5 MHz limit.
     - serious
     - Icp 300 uA with trim, C1 40 pF. Bandwidth is always quoted from the
       sampled model.
     - model bench bw_mhz and pm_deg at every corner, covering band, Kvco
       extreme and duty; tests/test_loop.py against hand-worked sampled and
       continuous cases (closed)
   * - R2
     - One count in 256 is 0.76 of a band step, so up to 41% of starts end
       outside the tuning window and never lock.
     - serious
     - Trial bit kept at a count of 256 or more, tracking from Acquire on,
       Acquire time-out into cal_fail or a restart.
     - logic bench cases boundary_above and boundary_below (reference period
       set so that code 16's trial counts 256.5 or 255.5), each ending locked
       with vtune inside the window and every trial decided by the rule; the
       model bench's cold start at every corner, lock in 6.14 to 6.26 us
       (closed)
   * - R3
     - 1.2 mA into 685 Ohm gives at most 0.52 V, and a start-up gain of 3
       needs weak inversion at 125 °C.
     - serious
     - Tail 1.8 mA, amplitude 0.55 to 0.7 V, start-up gain at least 3 at
       slow.
     - vco bench prints the tank amplitude and the start-up gain per code at
       every corner (built)
   * - R4
     - Varactor gates DC-coupled to the tank make Kvco fall to 0.33 to 0.6
       of its peak at VL and VH.
     - serious
     - Varactor gates AC-coupled through cap_cmim and biased through rppd in
       slices with distributed gate bias.
     - model bench rows at every corner, covering band and Kvco extreme,
       with Kvco from the fitted bank's derivative; the vco bench prints each
       covering band's chord from VL to VH (closed)
   * - R5
     - The vco bench ran only the ends of the bank, so band_overlap was never
       measured on the codes that matter.
     - serious
     - Coarse pass at codes 0, 8, 16, 24 and 31, then every code whose window
       reaches 5.85 to 6.15 GHz.
     - vco bench (built); the drift bench's oscillator runs at -40, 27 and
       125 °C at the typical process and supply, two codes at VL, vmid and VH
       (closed)
   * - R6
     - The up/down overlap of 0.47 to 0.70 ns with 10% pump mismatch costs 47
       to 70 ps, and the mismatch run nears 150 ps.
     - moderate
     - Overlap budgeted at 0.5 and 0.7 ns, mismatch at most 8% at VL and VH,
       static error found at VL, vmid and VH and the worst reported.
     - pump bench at three tuning voltages and its 20 mismatch samples (built)
   * - R7
     - A 31 MHz bank step peaks at 265 to 311 ps, beyond a ±0.4 ns lock
       window, so lock drops during the drift ramp.
     - moderate
     - pwin window ±0.6 ns, loss of lock after 32 flagged cycles.
     - logic bench case bank_step_in_lock (two steps in lock, no drop of
       lock, no slip, no search); drift bench lock_drops 0 with
       1 bank step over the 200 us ramp (closed)
   * - R8
     - With the tank centred at VDD the gate and drain nodes peak at 1.46 to
       1.66 V.
     - moderate
     - stress_v counts only the magnitudes of Vgs, Vgd and Vds, varactors AC-coupled,
       amplitude near 0.7 V. The stretch row is expected slightly unmet at
       fast.
     - vco bench stress_v at every corner (built)
   * - R9
     - The CPU budget left out 23 pump-bench runs that settle like the loop.
     - moderate
     - Static error by charge balance, about 60 ns a run.
     - pump bench (built), CI wall time in the README
   * - R10
     - The search never counts code 0 and misjudges code 31, so cal_fail is
       raised on a reachable target or missed beyond the bank.
     - moderate
     - cal_fail from the window comparators at an end code for 64 cycles, or
       from the Acquire time-out.
     - logic bench cases end_top_inside and end_bottom_inside (a target a
       quarter step inside code 0 or 31 locks there without cal_fail) and
       beyond_top and beyond_bottom (3% beyond the bank: cal_fail rises and the
       code stays at 0 or 31) (closed)
   * - R11
     - fb does not toggle while div_en is low, so fb-domain flip-flops with
       a synchronous reset stay unknown.
     - moderate
     - Asynchronous assert and synchronous release through two flip-flops on
       fb, handshake cleared in both domains.
     - reset bench (Icarus, outputs checked for X and Z after reset with fb
       held static and with fb running, unknown_outputs 0); logic
       bench case reset_with_fb_stopped (closed)
   * - R12
     - At the fast corner the low end of the range had 1.4 to 2.6% of margin.
     - minor
     - Fixed capacitance 10 fF higher, typical range 5.49 to 6.51 GHz.
     - vco bench prints margin_low_pct and margin_high_pct at every corner on
       the extracted core (3.1% at the fast bottom, 3.0% at the slow top), and
       the core bench of signoff/vco_core.toml prints range_margin_pct (3.02 to
       5.12%); the fixed capacitor is 148 fF after extraction (closed)
   * - R13
     - The sample-and-hold margins held only at 50% reference duty.
     - minor
     - Margins stated at 40 and 60%, loop.py gives bandwidth and margin at
       40, 50 and 60%.
     - model bench at 40, 50 and 60% duty, pump bench spur and sampling
       margins at the three duties (closed)
   * - R14
     - The hold capacitor's kT/C noise does not appear in .noise.
     - minor
     - model/budget.py adds it by hand, kT/(C_hold + varactors) sampled once
       a reference period and held, through Kvco (33 fs at slow).
     - noise bench at slow (jitter row); tests/test_budget.py, whose held
       sample integrates to kT/C (closed)
   * - S1
     - The vco bench stepped vtune through VL, vmid and VH only. If Kvco
       falls parabolically from 225 MHz/V at vmid to 112 MHz/V at VL and VH,
       the three points lie on a line and read a flat 187.5 MHz/V, so
       loop_bandwidth passes while a part locked near a window edge has about
       2.4 MHz.
     - serious
     - The vco bench steps vtune through pairs of points near VL, vmid and VH
       and reports local slopes. The model bench must judge bandwidth and
       phase margin at the lowest and highest local Kvco inside the window of
       each band.
     - model bench judges every covering band at its lowest and highest
       Kvco between VL and VH, from the fitted bank, whose tuning law is the
       cubic through the lock code's seven points (closed)
   * - S2
     - The drift run does not fix the tuning voltage at which the ramp
       starts. From 0.60 V a one-step drift ends at 0.44 V, still inside the
       window, so no bank step happens and the three binding drift rows pass
       without testing tracking.
     - moderate
     - The drift run must start from a valid code that puts vtune just above
       VL at 125 °C, so that cooling forces a bank step, and the bench fails
       when no step occurs.
     - drift bench, which starts from code 13 at 125 °C (lock vtune
       0.451 V against VL of 0.394 V) and fails when no step
       occurs; the ramp took 1 step (closed)
   * - F1
     - Preset tied C1, C2 and the hold node to vmid, a string tap of about
       15 kOhm that also sets the bias reference. From 0 V at typical, vmid
       fell to 0.11 V, the tail got 34 of 100 uA and C1 ended a 128 ns preset
       at 0.11 V.
     - serious
     - Filter and hold node preset from switched rppd dividers of their own,
       with the switches at the rails. The Bias step is 64 reference cycles,
       set by the slow corner's tail start-up with the new tail reference.
     - pump bench preset case from 0 V and from VDD at every corner, which
       fails the bench when C1 is more than 10 mV from vmid or the tail is
       below 95% at the end of the Bias step (closed)
   * - F2
     - The tail followed VDD/R (1.45 mA slow, 2.27 mA fast), so Kvco fell to
       132 MHz/V at fast and loop_bandwidth projected below 3.0 MHz.
     - serious
     - The tail has its own reference, a Vgs over rppd that moves less over
       corners, and Icp is centred at 370 uA (doc/notes/vco-kvco-corners.md,
       doc/notes/loop-bandwidth-centring.md), and at 410 uA on the extracted
       core (doc/notes/loop-bandwidth-extracted.md).
     - model bench bw_mhz and pm_deg at every corner, covering band, Kvco
       extreme and duty (closed)
   * - F3
     - band_overlap skipped the pairs at the ends of the covering set, so a
       gap at 5.85 or 6.15 GHz passed.
     - moderate
     - The vco bench fails unless 5.85 and 6.15 GHz each lie inside some
       band's window.
     - tests/test_vco.py cases with a gap at 5.85 GHz and at 6.15 GHz
       (closed)
   * - F4
     - The divide-by-6 Johnson ring divided by 2 from states 010 and 101
       until div_en was cycled.
     - moderate
     - The first stage takes !Q3 & (Q1 | !Q2), which leaves the six legal
       states and sends 010 and 101 to 001.
     - cycles bench div6_recovery_clocks, runs started in each illegal state
       by .ic at every corner, 6 clocks at most (closed)
   * - F5
     - C1 was one cap_cmim of 163 um square, beyond the kit's 75 um.
     - moderate
     - C1 is five plates of 73 um. Every other cap_cmim is within 75 um.
     - the schematic; DRC once the filter is drawn (open: only the oscillator
       core is drawn so far)
   * - F6
     - With vtune near 0 V the top varactor slice sees about 1.47 V across
       its oxide.
     - moderate
     - The varactor taps moved to 13, 17 and 22 (vg2 at 1.10 V) with the
       slices re-weighted, so Kvco stays flat (doc/notes/vco-gate-stress-rails.md).
       The vco bench runs vtune at 0.05 V and VDD - 0.05 V and counts both
       in stress_v.
     - vco bench stress_v_rails at every corner, judged by the device_stress
       stretch row (closed)
   * - F7
     - Kvco at the window edges came from 50 mV chords, about 10 MHz/V high
       at VL.
     - minor
     - Kvco is the derivative of a cubic through seven points from VL - 0.05
       to VH + 0.05 V.
     - tests/test_vco.py derivative of a known cubic; the lock band's
       seven-point cubic in the loop, pump and cycles benches; model bench
       through the bank fit, tests/test_fits.py and tests/test_model_bench.py
       against a known bank. The vco bench prints only chords from VL to VH,
       labelled as such, because none of its rows uses Kvco (closed)
   * - F8
     - The datasheet gave 40 to 60% reference duty and block powers that no
       run made.
     - minor
     - The pump bench runs the spur and sampling margins at 40, 50 and 60%,
       and the model bench judges the loop at all three. Block powers come
       from the vco, model, pump and cycles benches.
     - pump and model benches (closed)
   * - G3
     - A clean-clone sign-off took 223.2 CPU minutes (166 to 198 in earlier
       runs of the same work) before the flow, the noise bench and the last
       circuit fault, so a 2-core machine would need about 115 of CI's 120
       minutes.
     - moderate
     - The cold start runs in the model bench on its own fits. Runs are as
       long as their measurement needs: one-cycle balance segments, no pump
       currents in a mismatch sample, no seven-point curves in the vco bench,
       a shorter lock guide, the cycles probe inside the ten-cycle run, and
       div6's recovery in the cycles bench. signoff runs at most four jobs at
       a time. Decks that several benches and the faults' copies build alike
       run once in each sign-off run (doc/notes/shared-runs.md). The settling
       run keeps 0.9 us, because a shorter one moved its residual and ripple
       far beyond the ripple.
     - README ledger from the clean-clone run of 9e01268 (66.9 CPU minutes,
       with 12.5 CPU minutes of shared decks, on a faster machine), after runs
       of e389237 (188.7, eight jobs at a time), 52b8b48 (131.7), c7adfa0
       (128.4), ffe4fbc (171.5), a4a48a7 (148.9, shared decks), 17313b5
       (155.4, shared decks) and 297e237 (65.7, shared decks), every row with
       the same figure in all eight
       (closed for this release: the final run is within 150, but the same
       work took 155.4 on run F's slower machine)
   * - G1
     - The core drew its varactors with the plain nmos cell, which the kit's
       LVS maps to rfmode=0, while every run simulated them with rfmode=1.
       With rfmode=0 Kvco fell 16 to 19% and the loop's bandwidth at slow
       fell to 2.60 MHz.
     - serious
     - The varactors are drawn with the kit's rfnmos cell, the layout of the
       rfmode=1 card, and the core's substrate ring is broken in its
       diffusion so that only the varactors read as RF MOS. Both ways were
       run on the extraction (doc/notes/core-varactor-card.md): the plain
       cell at rfmode=0 lost 12 to 15% of Kvco, missed the 3% range margin
       at slow and fast and reached 1.329 V of stress at fast. The bank was
       scaled by 6% and the fixed capacitor moved from 148 to 136 fF.
     - `make klvs` in CI (the kit's KLayout LVS: 12 varactor fingers at
       rfmode=1, 172 other fingers at rfmode=0, as in the schematic), with
       tests/test_rfmode_check.py; the vco, core and model benches on the
       extraction; signoff/pending row vco_core_varactor_cell says why
       signoff's LVS cannot show it (closed)
   * - G2
     - The sampled model ran hot. A loop-gain factor fitted to each settling
       run gave the transistor loop 0.89, 0.78 and 0.87 of the model's gain,
       and its agreement (5.7, 18.2 and 9.4%) was printed but not judged.
     - serious
     - The model takes its pump gain from the pump bench's delivered charge
       (charge_gain_a), with a knee that keeps the charge at 1 ns. The
       filter node's load from the pump and the hold, and the divider delay,
       are in both models. The loop bench fits one factor to the settling
       run and prints bw_fit_mhz, and both models' agreement is printed under
       agreement_pct (doc/notes/model-loop-gain.md). The loop was re-centred
       on the delivered gain (doc/notes/loop-recentring.md).
     - loop bench at every corner: model_agreement (both models) and the
       stretch row loop_bandwidth_settling; model bench loop_bandwidth and
       phase_margin; tests/test_loop.py (factor recovered from known
       trajectories) (closed: both models within 20% at every corner, bw_fit_mhz and every loop_bandwidth case inside 3.0 to 5.5 MHz after re-centring through R1)
   * - G4
     - The tank's route from the core to the buffer and the first divider was
       loaded nowhere once the core was drawn.
     - moderate
     - spice/tank_route.spice: 6 fF of TopMetal2 a side to the buffer and 6 fF
       to the first divider, named for their wires, in the top netlist and in
       every deck that loads the tank (doc/notes/core-tank-route.md).
     - vco bench range rows at every corner, core bench (closed)
   * - G5
     - The merged extraction left as=0 on all but one varactor finger, and the
       kit recomputed their areas, so vtune carried about 29 instead of 19 pm²
       of junction.
     - minor
     - layout/merge_fingers.py writes a zero extracted area as 1e-24 m², so
       the extracted areas stand (16.1 pm² on vtune with the rfnmos cell).
     - tests/test_merge_fingers.py (closed)
   * - G6
     - doc/crossings.md came from the schematic core with 370 µA.
     - minor
     - `make crossings` runs on the extracted core (SARFWD_EXTRACTED=1) and
       the present pump.
     - doc/crossings.md, from the design of commit 98661aa: every crossing
       runs to its end with its bandwidth inside 3.0 to 5.5 MHz (closed)
   * - G7
     - The datasheet did not say that the varactors are thin-oxide
       inversion-mode NMOS rather than accumulation-mode devices.
     - minor
     - The datasheet's design notes give the device, its mode, its cell and
       the reason.
     - datasheet (closed)
   * - H1
     - benches/shared_runs.py handed one bench's deck results to later
       benches, corners and faults' copies within a sign-off run.
     - serious
     - Removed with its tests and note. Every bench, corner, sample and
       fault's copy simulates each deck that its rows need.
     - .ci/run with no shared runs (closed)
   * - H2
     - The CPU budget was judged on the machine at hand, whose speed moves the
       same work by a factor of 2.4.
     - moderate
     - The README's ledger gives the final run's CPU minutes by bench with the
       CPU s of vco_tran_c10 at typical, so that it can be scaled.
     - README ledger of the clean-clone run of 59bb3ba, with the flow, the
       noise bench and the fourth fault: 117.1 CPU minutes where vco_tran_c10
       took 11.94 CPU s, about 141 at 14.4 CPU s (closed on that run; on the
       slowest machine seen, 27 CPU s, it would not hold)
   * - H3
     - The pump delivered 0.82 to 0.94 of its DC current per unit of phase
       error, because the dummy node slewed while one switch pointed at out
       and the on-switch in triode let its source node follow out.
     - serious
     - The switches conduct in saturation with gates driven between the rails
       and biased levels, and dummy has 2 pF (doc/notes/pump-delivered-charge.md).
       After six recorded attempts it delivers 0.87 to 1.02 of its DC current from 25 to 200 ps, short of the 0.95 to 1.05 asked for, and the best figures stand in signoff/pending (pump_delivered_charge). The model takes the delivered charge in every case.
     - pump bench charge_gain_* at every corner, point, side and offset;
       tests/test_pump.py (open: target not met, see the pending row)
   * - H4
     - The README's results came late and its CPU section kept eight ledgers.
     - minor
     - The README opens with the IP, its block diagram and its results, and
       keeps one ledger from the final run.
     - README (closed)
   * - H5
     - At VH and slow the down side delivered 0.69 to 0.71 against 0.82 to
       0.85 up.
     - serious
     - The mend of H3, run at VL, vmid and VH at every corner.
     - pump bench at VL, vmid and VH (open with H3: at slow the down side delivers 0.87 to 0.91 at VH, against 0.70 to 0.75 before)
   * - H6
     - At ±1 ns the pump delivered 0.74 to 0.80 and the error carried into the
       next cycle, while the model's lock time assumed the DC current.
     - serious
     - The mend of H3. The behavioural pump keeps the 25 to 200 ps gain up to
       a knee and a lower gain beyond it, so that its charge at 1 ns equals
       the pump bench's (fit_cp_gain_cover_pct).
     - pump bench at ±1 ns; model bench lock_us (closed)
   * - H7
     - A probe at the output over one cycle reads about 2.5% low.
     - moderate
     - The pump bench integrates the channel current of the output switches
       over each reference period.
     - tests/test_pump.py with a known charge on each side (closed)
   * - I1
     - At typical process, 1.2 V and -40 °C the model bench gave 2.80 to 4.40
       MHz, 12 of 72 cases below 3.0, because rhigh's -2300 ppm/K in the
       pump's reference took Icp down by 9 to 10% where Kvco is lowest. The
       signed-off corners pair cold with ff and bcs and hid it.
     - serious
     - The pump mirrors the tail's reference, the tail diode's Vgs across
       rppd, so Icp·R1 follows that Vgs and a ratio of two rppd resistors
       (doc/notes/pump-reference-like-resistors.md); the varactor gate biases
       come from generators of their own (doc/notes/vco-kvco-cold.md); R1 went
       to 8.86 kOhm and the hold switch is twice as wide
       (doc/notes/loop-temperature-range.md, doc/notes/sh-switch-cold.md).
     - loop_bandwidth_cold, phase_margin_cold (model bench at -40 °C at
       typical and slow), loop_bandwidth_hot, phase_margin_hot (125 °C at
       typical and fast): 3.38 to 4.58 MHz and at least 56.5° at typical and -40 °C, 3.50 to 4.46 MHz and 52.3° at slow and -40 °C, 3.58 to 4.68 MHz and 56.1° at typical and 125 °C, 3.32 to 4.22 MHz and 57.4° at fast and 125 °C, in the clean-clone run of 8a1b615 (closed)
   * - I2
     - The pump's reference made the loop gain follow rhigh against rppd,
       which the kit draws from independent statistics (σ 8.3% and 3.3%).
       With rhigh at 1700 Ω/sq and rppd at 234 Ω/sq at typical: 2.63 to 3.99
       MHz.
     - serious
     - Icp and R1 from one resistor type: the pump's reference is a Vgs
       across rppd, R1 is rppd.
     - make crossings at typical with rppd and rhigh at opposite ends of
       their spread: 3.38 to 4.68 MHz with rppd at 234 and rhigh at 1700 Ω/sq, 3.74 to 4.64 MHz with rppd at 286 and rhigh at 1020 Ω/sq (closed)
   * - I3
     - At ss, 1.14 V and -40 °C the model bench gave 2.08 to 4.46 MHz with
       its bank fit's limit raised, and within each code the bandwidth
       spanned a ratio of 1.89 to 1.90 across the window, wider than the
       limits' 1.83. The pending row and the README still quoted a figure of
       the design before.
     - serious
     - vg2 is vmid plus an NMOS diode's Vgs near its zero-temperature-
       coefficient current, so the top slice's step follows the threshold
       within the gate stress's room; vg0 and vg1 keep the string's ratios,
       and a detector lowers them at ff and 125 °C alone
       (doc/notes/vco-kvco-cold.md). The bank fit has its second swing term
       (K3). A loop gain set by the logic was not built; the note on the loop
       over the temperature range says what it would add.
     - loop_bandwidth_cold at slow: 3.50 to 4.46 MHz, phase margin at least 52.3°, in the clean-clone run of 8a1b615, and the same at the crossing; the slow_cold crossing of
       make crossings (closed)
   * - I4
     - At ss, 1.14 V, 125 °C with bcs passives Icp rose 43% (490/534 µA at
       VH), the mismatch reached 8.5% and the delivered charge fell to 0.73
       at VL.
     - moderate
     - The mend of I1 and I2: Icp follows the tail's Vgs across rppd.
     - make crossings, pump bench at ss with bcs passives: up and dn 422 and 452 µA at VH, 7.0% apart, delivered charge 0.795 to 0.974 from 25 to 200 ps, bandwidth 3.03 to 3.71 MHz (closed
       for the current's rise; the delivered charge stays below the design
       review's 0.95, see pump_delivered_charge in signoff/pending)
   * - I5
     - The drift bench kept the pump fitted at 27 °C while the ramp moved its
       current by 27%.
     - moderate
     - The logic runs' pump takes a gain that follows temperature, fitted
       from the pump's gain runs at -40, 27 and 125 °C
       (doc/notes/drift-pump-temperature.md).
     - drift bench at typical: fit_tci1, fit_tci2 and fit_pump_residual_pct
       printed, no slip, search or drop of lock over the ramp (fit_tci1 0.0452, fit_tci2 -0.0261, fit_pump_residual_pct 1.38, one bank step, in the clean-clone run of 8a1b615); tests
       of the pump's temp pin in tests/test_loop_deck.py (closed)
   * - I6
     - No row judged the sample-and-hold's timing. With the sampling pulse
       taken from the rising ref edge the spur stayed at -70.7 dBc at typical
       and the pump bench stopped, which sign-off counts as an error rather
       than a caught fault.
     - moderate
     - Two rows on the sampling instant, each at least 0.2 ns at every
       corner: sample_after_pump (pump off to the pulse opening) and
       sample_before_edge (pulse closed to the next rising ref edge), least
       over every locked cycle at 40, 50 and 60% duty. The slip is planted as
       the fault sample_rising_edge.
     - timing bench at the three corners: gap at least 0.964 ns and end
       margin at least 0.300 ns (slow, 60% duty); the fault reads -0.344 to
       -0.687 ns and the bench runs to its end; tests/test_timing.py (closed)
   * - K1
     - Gate biases that follow the threshold had no room in the cold: the
       top slice's step sat 0.15 V below VH at ss and -40 °C, and tracking it
       would need vg2 at 1.23 V, 1.38 V of oxide stress at 1.26 V.
     - serious
     - vg2 follows the threshold only through one diode near its zero-
       temperature-coefficient current, three widths tried (2.2, 2.3 and 2.9
       µm) and 2.4 µm kept; vg0 and vg1 keep their ratios and move only at ff
       and 125 °C (doc/notes/vco-kvco-cold.md).
     - vco bench at the corners, rows met; make crossings at typical, -40 °C,
       1.26 V: 1.309 V; at ss, -40 °C, 1.26 V: 1.340 V (open: stress
       above 1.32 V at ss, -40 °C, 1.26 V, see vco_gate_stress_ss_cold_high_supply
       in signoff/pending)
   * - K2
     - One resistor type for Icp·R1 reopens the crossings of passives
       against transistors, because Kvco follows rppd through the tail's
       current (d ln Kvco / d ln I_tail about -0.5).
     - serious
     - An amplitude loop on the oscillator's tail was built and run, and held
       Kvco's dependence on rppd to 0.09 or less, but the core's tail filter
       made it too slow for the benches' transients and for start-up, so it
       was not taken (doc/notes/vco-amplitude-loop.md). The pump's reference
       took the tail's Vgs across rppd, so Icp rises where the tail and Kvco
       move the other way.
     - make crossings at ss with bcs passives and ff with wcs passives on the
       design of 98661aa: 3.03 to 4.13 MHz and 3.57 to 5.48 MHz; Kvco against
       rppd from the two rppd crossings: d ln Kvco / d ln R of -0.10, +0.44
       and +0.77 at VL, vmid and VH (open for the aim, see kvco_rppd in
       signoff/pending; the bandwidth holds at every crossing)
   * - K3
     - The slow row at -40 °C ran where the model bench stopped on the bank
       fit (3.25 MHz miss against 3 MHz).
     - serious
     - The bank fit has a second swing term and bit 3's own weight, in the
       fit, the behavioural oscillator and the Verilog-A model; a stopped
       fit prints its worst miss and writes its points
       (doc/notes/model-bank-swing.md).
     - model bench at slow and -40 °C, fit_bank_residual_mhz 2.17 MHz (3 MHz
       allowed) in the clean-clone run of d6b6235; at ff, 1.14 V and 125 °C
       with bcs passives 0.72 MHz in make crossings, now that the gate buses
       settle within the oscillator runs (L2); tests/test_fits.py (closed)
   * - K4
     - The sampling rows would have read the pump bench's means over the
       cycles, which skip a cycle whose pulse closes after the next edge, so
       the end margin could not go negative, and sampling_failures still
       stopped the pump bench, as in the release run of 90b7f46.
     - serious
     - A timing bench of its own (bias, reference buffer, PFD, pump, filter,
       hold and the core's varactors, locked at vmid) prints the least gap
       and end margin over every cycle. A pulse open at either edge reads
       negative and a cycle without a pulse reads minus one period. The pump
       bench prints its means for the model and no longer stops on them.
     - timing bench (timing.sample_gap_ns and timing.sample_end_margin_ns,
       0.43 to 0.65 CPU minutes a corner); tests/test_timing.py against
       synthetic edges, including a late, an early and a missing pulse
       (closed)
   * - K5
     - Four model runs, a fault on the pump bench and more vco runs would take
       CI from 119 to about 153 CPU minutes.
     - moderate
     - The temperature ends run the model bench alone, and there it leaves out
       the cold start, whose rows bind at the corners; no fault was added to
       the pump bench.
     - README ledger from the clean-clone runs of 8a1b615 and c6c83a4: 205.5
       and 218.1 CPU minutes, with the temperature ends at 22.7 and 20.6 (open:
       over the 200 of the plan on this machine, see ci_cpu_budget in
       signoff/pending)
   * - L1
     - At ss, 1.14 V and -40 °C the hold switch barely conducts in its real
       pulse (24% of a step removed at vmid, 18% at 0.62 V), while the model
       fitted it held on, so phase_margin_cold at slow failed on the circuit.
     - serious
     - Both gates driven alike through matched inv_16 paths, the switch four
       times as wide (96/192 µm); the model's switch taken from the share of a
       step that one real pulse removes, at five levels of the window
       (benches/decks/hold_share.sp, loop.switch_for_share).
     - step test at every corner, temperature end and the crossing (at least
       84%); model bench at slow and -40 °C (phase_margin_cold) with the hold
       fitted in its pulse at every corner and temperature end;
       tests/test_hold_share.py; loop bench at ss, 1.14 V, -40 °C locked at
       0.57 V by hand (agreement within 5% of the step); make crossings (closed)
   * - L2
     - The benches read Kvco before the varactor gates settle: vtune couples
       about 8% of each step onto vg2, which relaxed over 11 to 17 ns, so the
       seven-point sweep read Kvco 7 to 14% low, and at ff, 1.14 V, 125 °C the
       bank fit stopped.
     - serious
     - Holds of 8, 1 and 1 pF on vg2, vg1 and vg0 beside the core, vg0 and vg1
       from a quarter of the resistance and vg2's generator at four times its
       current behind 1.7 kOhm; the pair that remains (0.7% of Kvco, 12 ns)
       is in model/loop.py; C2 down to 1.1 pF and R1 to 8.53 kOhm to re-centre
       (doc/notes/vco-gate-bias-settling.md, doc/notes/loop-c2-hold-load.md).
     - seven-point sweep read against 40 ns of settling at typical and at ff,
       1.14 V, 125 °C, extracted core: chord within 1.03% and 1.38%, each
       segment inside the window within 3.4% (open for the 0.05 V segments
       beyond the window, which the core's own transients set, see
       vco_gate_bias_settling in signoff/pending); make crossings, every
       crossing run to its end; tests of the pair in tests/test_loop.py
   * - L3
     - The top slice's oxide reaches 1.406 V at ss, 1.26 V, 125 °C and 1.404 V
       at -40 °C with bcs passives (vg2 at 1.20 V, vtune at 0.05 V), against
       device_stress's 1.32 V; only ss, 1.26 V, -40 °C with wcs was run.
     - serious (stretch row)
     - An output floor in the pump: while dn alone is on, a follower holds
       the output near (VDD - Vgs)/4, Vgs a replica's, and the vco bench
       takes its lower stress point from the pump_floor deck at each corner
       (doc/notes/vco-gate-stress-high-supply.md, with attempts on vg2's
       slope and the top slice's coupling).
     - vco bench at ss, 1.26 V with bcs at -40 and 125 °C and with wcs at
       -40 °C in make crossings (1.305, 1.300 and 1.303 V); device_stress at
       the three corners; pump bench for the floor's cost in lock;
       tests/test_vco.py (read_floor, guide_points)
   * - L4
     - At ss and 1.14 V vg2's PMOS source keeps 26 to 53 mV and the loop
       leaves the diode's source 12.8 mV (bcs, -40 °C) to 19.3 mV (bcs,
       125 °C) below vmid.
     - moderate
     - The source and the amplifier's loads four times as wide, so the source
       carries its current in triode with its gate high enough for the input
       pair (doc/notes/bias-vg2-headroom.md).
     - benches/bias_check.py prints the loop error and the headroom at
       1.14, 1.2 and 1.26 V and at both temperature ends: within 7.6 mV at
       every corner and crossing of the passives, 0.9 mV at typical
   * - L5
     - CI took 205.5 and 218.1 CPU minutes where vco_tran_c10 took about
       14 CPU s, and 230.2 on a loaded machine, against 200, with the timing
       and quadrature benches still to come.
     - moderate
     - Transistor decks save only the vectors they write or measure; the
       loop, logic, drift and noise benches run the pump fit at the two
       levels around the one tuning voltage they read
       (doc/notes/ci-run-cost.md). No printed figure moved.
     - README ledger of the clean-clone run of b22fbcf: 129.1 CPU minutes
       with the timing bench and its fault (122.8 for d56fac2 without them,
       135.5 for 4dae879 before the cuts), about 180 scaled to the earlier
       runs' machine; open against the plan's 170 (ci_cpu_budget in
       signoff/pending); tests of the save lines and the two-level fit in
       tests/test_measure.py, tests/test_pump.py and tests/test_model_bench.py

Planted faults
--------------

Each fault is a patch in tests/faults/ that the sign-off applies to a copy of
the project. The row or check named beside it must fail on that copy and pass
on the project itself. The figures are those of the clean-clone sign-off run
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 18 12 40 30

   * - Fault
     - Kind
     - Slip
     - Caught by
   * - vco_core_bank_via
     - layout
     - The via stacks from each bank bit's Metal3 line stop at Metal4, so no
       bank capacitor reaches its switch.
     - LVS of the drawn core (signoff/vco_core.toml)
   * - pump_mirror_ratio
     - circuit, moves a row of the model
     - The pump's input diode is drawn with 10 fingers instead of 5, so Icp
       halves.
     - loop_bandwidth, through the model bench's pump fit (1.88 to 2.50 MHz
       over every case at the three corners)
   * - obuf_second_tail
     - circuit, block bench
     - The output buffer's second tail is written with m=3 instead of m=30,
       so its current falls to a tenth.
     - output_swing, through the vco bench (77.5 to 104.8 mV over the three
       corners against at least 300, while range and overlap stay met)
   * - sample_rising_edge
     - circuit, block bench
     - The sampling pulse is taken from the rising edge of ref, so the hold
       opens while the pump pulses are on.
     - sample_after_pump, through the timing bench (-0.485, -0.687 and
       -0.344 ns at typical, slow and fast against at least 0.2)
   * - logic_trial_bit
     - logic
     - The band search keeps a trial bit only when the count is above 256,
       instead of 256 or more.
     - logic_bench, through the logic bench's search checks (five failed
       checks)

Two slips in the sample-and-hold were tried first as the circuit fault of a
block bench, and the reference_spur row (at most -42 dBc) caught neither in
hand runs of the pump bench. With the sampling pulse taken from the rising
edge of ref, the hold opens while the pump pulses are on, and the spur stayed
at -70.7 dBc at typical, because at balance the up and down pulses overlap and
little net charge passes the open hold. With the hold capacitor drawn at a
tenth of its side (5 fF), the spur rose to -56.1 dBc at typical and -52.6 dBc
at slow. The pump bench then stopped with a reason when the sampling pulse
opened before the pump was off, but sign-off counts a stopped bench as an
error of its row, not as a caught fault. The first slip is now planted as
sample_rising_edge, and the timing bench, which never stops on its figures,
catches it through sample_after_pump.
