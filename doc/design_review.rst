Design review
=============

The plan was reviewed before any design work, and a second review of the plan and the specification followed. This table keeps each finding with the failing case, its severity, the fix that was built, and the test, run or pending row that covers it. A finding whose part is not built yet names its row in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ngspice's ``$&`` keeps six significant digits, so a bisected offset lost precision and late steps reran identical decks.
     - high
     - Coarse value, fine correction and dt are separate parameters summed in the deck. Both bracket ends are run first. The fine stage bisects an integer count of one quantum (see case 2 below).
     - tests/test_simulation.py, twelve-digit offset whole and split, and fine steps ending one quantum wide
   * - 2
     - SG13G2's shipped 4 by 4 constraint index to 2.5 ns made the CI sample overrun its time.
     - high
     - Own 3 by 3 constraint index (10, 500, 1500 ps). CI rebuilds sky130_fd_sc_hd__dfxtp_1 completely and only the metastability attributes of sg13g2_dfrbp_1.
     - .ci/run, and the two-core CI timing in doc/user_guide.md
   * - 3
     - The supply sweep's fixed window and bracket stopped it near 70 % of nominal.
     - high
     - Not built yet. The rule is kept with the part.
     - asyncsettle:supply:* in signoff/pending
   * - 4
     - The histogram was normalised by the simulated cycles, not by Q, so Tw came out near Tc / 8.
     - high
     - The survival count is taken as Q Tw exp(-t / tau) / Tc plus the lattice's phase, with Q the whole sequence's length.
     - tests/test_sweep.py, estimator on the exact lattice and normalisation by Q
   * - 5
     - The jitter check against the nominal sigma failed a correct simulator about one time in three.
     - medium
     - Each position's spread is held to the root-sum-square of the deviations injected there, each lead to its ideal value plus the injected jitter, and the ratio to the nominal spread is reported.
     - tests/test_sweep.py, jitter bounds in both senses; reports/sweep.md, jitter table
   * - 6
     - MTBF could be off by two with no check seeing it, because the fitted Tw is one-sided.
     - high
     - Not built yet.
     - asyncsettle:mtbf:tool and asyncsettle:mtbf:chain in signoff/pending
   * - 7
     - A latch library cannot map the two-flop synchronizer.
     - medium
     - Not built yet.
     - asyncsettle:yosys:* in signoff/pending
   * - 8
     - A 1 % of td rule failed the far cycles of latches in the sweep.
     - medium
     - A far cycle must settle less than tau / 2 after its reference, a latch's being the later of its transparent and opening-edge settlings (case 47).
     - tests/test_sweep.py, far cycles; reports/sweep.md, far-cycle column
   * - 9
     - The tie of setup to the metastability constants had no point where both hold.
     - medium
     - Dropped. One setup entry is reproduced at tight tolerances instead.
     - tests/test_simulation.py, setup entry at tight tolerances within 1 ps
   * - 10
     - A log10 fit would have gone unseen if fits were cached.
     - medium
     - Only simulation logs are cached. Fits, checks and Liberty files are recomputed on every run.
     - the log10 [[fault]] of signoff/sky130hd.toml
   * - 11
     - The doubled-length fault would be seen only if its cell were rebuilt, and a playback through the damaged preparation would agree with it.
     - medium
     - The fault is planted on sky130_fd_sc_hd__dfxtp_1, which CI rebuilds completely, and the playback reads build/extracted without the preparation code.
     - the long-master-latch [[fault]] of signoff/sky130hd.toml
   * - 12
     - The quoted dfxtp_1 figures came from the plain netlist.
     - low
     - Measured again on the extracted netlist.
     - reports/metastability.csv

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - If the undecided level of Q lies on the far side of 50 % for one data edge, the output crosses early and a first-crossing rule fits a glitch.
     - high
     - Capture is judged from the level at the end of the window. The grid runs dt on both sides of s0, each run records the last 50 % crossing, and each edge is fitted on the side whose last crossing comes late. On both cells built here that is the capture side for both edges.
     - tests/test_direct.py, late side in both orders and a wrong settlement refused
   * - 2
     - A coarse stage of 24 steps ends below the six-digit rounding step, so the fine stage can search a bracket without s0.
     - high
     - The coarse stage stops after 10 steps, about 600 rounding steps wide. The fine stage fixes the rounded coarse value, checks its two ends, and bisects an integer count (19 steps) of a quantum near 1e-18 s.
     - tests/test_direct.py, coarse bracket width; tests/test_simulation.py, fine stage one quantum wide
   * - 3
     - A histogram fit from t = tau includes settling that is not yet exponential, so its tau reads low.
     - medium
     - Confirmed on the flip-flops. The sweep fits from t = tau, as the plan sets it, and from t = 2.3 tau beside it. From tau it reads tau 10 % to 44 % below the direct method on the eight flip-flop edges, and from 2.3 tau 2 % to 16 % below. Every far cycle settles within 0.117 tau of its reference, well before either start.
     - reports/sweep.md, both fits and the far-cycle column
   * - 4
     - A supply step sized from the faster previous step leaves fewer than 14 tau, so s0 and tau drift with no run failing.
     - medium
     - The direct method already compares its window with td + 14 tau from its own fit and repeats, up to two times, with a longer one. The supply sweep is not built yet.
     - asyncsettle:supply:* in signoff/pending

Review of the method as built
-----------------------------

The changes made to the direct method while building it (the two-stage bisection on an integer count, the settled-level capture with the last crossing, the grid on both sides of s0, the window retry, the maximum steps, the setup and hold bisection and the table refinement) had one fresh review, which saw only the issues and the changed plan and ran nothing. Its findings were then worked against the built code and the committed runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tw covers only the late side of s0. On the other side the output can sit near its undecided level for hundreds of ps without crossing 50 %, so the window a receiver sees can be up to twice the written Tw, and on a cell whose late side is -1 the 10 % push-out of setup follows the early crossing.
     - medium
     - Held as the plan's convention, which the user guide states. On both cells built here the late side is +1 for both edges, so setup follows the resolving crossing. The other side's window is the chain bench's finding.
     - asyncsettle:mtbf:chain in signoff/pending
   * - 2
     - The own checks cannot see s0 off by a fraction of a femtosecond. A 0.4 fs error raises the fitted tau about 6 % and the two-point hand calculation with it, while the 1 ps balance check passes.
     - medium
     - A test plays back each committed library at s0 + 0.1 fs and s0 - 0.1 fs on both edges, beside the 1 ps check of the specification.
     - tests/test_simulation.py, balance point to a tenth of a femtosecond
   * - 3
     - A window of td + 14 tau is too short for the slow table corners, and td itself is measured before tau is known.
     - medium
     - Already handled. Table decks stop 1.5 ns plus 25 ns/pF of load after the clock ramp, and the td run has a fixed 3 ns window with the same level check.
     - the sign-off's arcs check on both libraries
   * - 4
     - A fit up to Tw / 10 includes the bend of the curve, so tau reads low and Tw high, and the checks, drawn from the same range, share the error.
     - low
     - Still open. Refitting the grids of the committed run (build/fits) on the even points up to Tw / 100 moves Tw by -4 % (dfxtp_1 rise), -20 % (dfxtp_1 fall), -12 % (dfrbp_1 rise) and -1 % (dfrbp_1 fall), and tau by at most +3 %. The sweep gives the second estimate. Its histogram reaches about Tw / 100 past s0, and from t = 2.3 tau it reads tau 2 % to 16 % below the direct method on every flip-flop edge, so the local slope grows with depth over that whole range. The fit range is the plan's and is kept.
     - reports/sweep.md, fit from 2.3 tau
   * - 5
     - The tight maximum step was given both as 1 ps and as 0.99873 ps.
     - low
     - Already handled. The code has one setting for each tolerance set, and the convergence run uses it.
     - the convergence check of asyncsettle check
   * - 6
     - "Misses 5 % or 2 ps" can be read as either bound.
     - low
     - Already handled. A miss exceeds the larger of 5 % and 2 ps, as in the sign-off's arcs check.
     - tests/test_nldm.py, cell centre just inside and past each bound

Review of the clear pin
-----------------------

The clear arcs, recovery, removal and pulse width of sg13g2_dfrbp_1 were added to the plan with the benches in the user guide's section on the clear pin. One fresh review saw only the issue that asked for them and the changed plan, by reading, and ran nothing. Its findings were then worked against the built code and the first sign-off run of the new library.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - "30 % short" of a negative removal (-116 ps) taken as 0.7 times the value would be a later release, at which the clock edge is still ignored, so a correct table would fail.
     - medium
     - Already handled by the sign-off, which moves a negative removal by 30 % of its magnitude towards failure (-270.5 ps was disturbed at -351.6 ps). Near zero (-3.4 ps at CLK 1500 ps, RESET_B 10 ps) a 30 % step is about 1 ps. The sign-off judges one grid point only.
     - the sign-off's arcs check of signoff/sg13g2.toml
   * - 2
     - The recovery entry reproduced at tight tolerances lay on the diagonal of an index with equal axes, so swapped axes would not show.
     - medium
     - The test takes CLK 500 ps, RESET_B 10 ps, whose entry differs from its transpose by more than 10 ps.
     - tests/test_clear.py, recovery entry at tight tolerances
   * - 3
     - The triangle pulse of the 500 ps and 1500 ps entries is not simulated by the sign-off, which judges the pulse width at 10 ps.
     - medium
     - The pulse source is compared with a hand calculation of its 50 % points and its apex for triangles and trapezoids at 10 ps and 500 ps. Whether the sign-off would build the same triangle at 500 ps is not known, because it has not judged that point.
     - tests/test_clear.py, pulse width and depth
   * - 4
     - A failing trial of a search has no output crossing, and the conventions stop a job on a missing crossing.
     - medium
     - Already handled. The benches add crossing marks, so a last-crossing measure always finds one, and a trial is judged from the settled level first.
     - the marks of templates/clear.sp
   * - 5
     - The issue asks for each new table read back with a bilinear check off the grid, which the text did not name.
     - medium
     - Each new table of the committed library is looked up off the grid on both axes and compared with the weights of its four corners, the pulse width in its last interval by linear weights. The transition tables hold equal corners along the slew axis in their last interval, so the interval nearest the last with four distinct corners is used there.
     - tests/test_clear.py, tables off the grid
   * - 6
     - Nothing showed that OpenSTA reads the new groups with the intended edges.
     - medium
     - OpenSTA times a one-flop design and reports the recovery and removal checks on RESET_B and the paths RESET_B falling to Q falling and Q_N rising, each equal to the written table at 50 ps and 5 fF.
     - tests/test_clear.py, OpenSTA times the reset path
   * - 7
     - The maximum steps of 4.9937 ps and 0.99873 ps and the shared index of both outputs were not explained.
     - low
     - Already handled. The steps are the production and tight settings of the user guide, and a point added for either output is added to the index of both.
     - the user guide's tolerance table

Review of the resolution reading
--------------------------------

Second simulations of the latches showed their outputs drifting through 50 % while still undecided, so the plan now reads each run where the output last leaves the band between 10 % and 90 % of the supply. The plan's design review records four findings on that change, from one reviewer who had no part in it and worked by reading. These rows keep its numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Tw and td are read at the band, but the MTBF tool would take t from the setup slack at 50 %, so its MTBF would come out 46 % to 92 % high on dfxtp_1.
     - high
     - Both normal delays are written per edge, metastability_td at the band and metastability_td_50 at 50 %. The tool's t = slack - (td_band - td_50), scaled to the chain's load, comes with the MTBF tool.
     - tests/test_simulation.py, band figures against a second reading; asyncsettle:mtbf:tool in signoff/pending for the tool
   * - 24
     - The band moves td by 8 % to 25 % on dfxtp_1, and tau and Tw stay put only where c equals c', so the sign-off's rebuilt check would fail against libraries made at 50 %.
     - medium
     - c and c' are reported for every edge beside td, tau and Tw at 50 % and at the band, and the committed libraries and reports/metastability.csv were rebuilt in the same change.
     - reports/metastability.csv; the rebuilt check of signoff/sky130hd.toml on the new files; tests/test_simulation.py, c and c' against a second reading
   * - 25
     - The sweep's far-cycle check of a latch would compare a band reading with a 50 % opening-edge delay, and fail every far cycle whose data changed in the closed phase.
     - medium
     - The sweep's reference captures run in its own bench and are read at the band, like its settling times.
     - reports/sweep.md, far-cycle column on both latches
   * - 26
     - The early side's window referenced to its own 10 % point comes out five to seven times too large on dlxtp_1.
     - medium
     - The early side is fitted with the late side's tau fixed and referenced to the late side's td at the band. On both committed cells no early-side run left the band, so neither has an early window. Writing and playing back the early window comes with the MTBF tool.
     - tests/test_reading.py, early side that resolves like the late side; asyncsettle:mtbf:tool in signoff/pending for the written attribute

Review of the four new cells
----------------------------

The direct method, tables and Liberty groups were extended to sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__dlxtp_1, sg13g2_dlhq_1 and sg13g2_sdfbbp_1. The changes to the plan are these. The direct method runs at a maximum step of 0.99873 ps, with a tight rerun at 0.19873 ps (the review saw reltol 1e-4 at that step, and reltol 1e-6 came after it, see case 29). A latch runs on the flip-flop bench with its clock inverted, and its td is the transparent D-to-Q delay less s0. The 50 % figures and c are read on the capture side. A latch has GATE-to-Q and D-to-Q tables, and its setup and hold are judged on its D-to-Q delay and on the band edge. The scan inputs are searched in the side states that make them steer the stored bit. A preset pin gets the benches of a clear pin. Cells are characterised side by side on one shared pool. One fresh review saw only the issue and the changed plan, by reading, and ran nothing. Its findings were then worked against the built code and the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The finer step and a CI sample of five rebuilt cells would take CI on two cores well past 60 minutes, by the plan's own figures scaled three times.
     - high
     - CI rebuilds dfxtp_1 completely and the metastability attributes of one flip-flop and one latch (sg13g2_dfrbp_1, sky130_fd_sc_hd__dlxtp_1). The own check plays back every committed library and reruns one latch edge at tight tolerances. The main job reruns four edges. On two cores `.ci/run` took 1467 s on a clean clone of 286ec6e.
     - the two-core CI timing in doc/user_guide.md
   * - 28
     - Setup and hold stay at the 5 ps step, while the 10 % push-out lies a few ps past s0, which moved by up to 0.78 ps with the step.
     - medium
     - Kept at 5 ps. One setup entry and one hold entry of dlxtp_1 are reproduced at the 1 ps step within the 1 ps limit (0.14 ps and 0.29 ps apart), besides the setup entry of dfxtp_1.
     - tests/test_latch.py, latch setup and hold entries at tight tolerances
   * - 29
     - The convergence limits cover s0 and tau, but Tw moved most with the step (+5 % on dfxtp_1 rising, +9 % on dfrbp_1 falling), and no SG13G2 edge was rerun.
     - medium
     - The rerun of four edges found the cause. At reltol 1e-4 and the 1 ps step the readings of dfrbp_1, data falling, scattered by several ps below dt = 1e-14 s, and its Tw refitted from the unseen points missed the 1 ps bound by 0.54 ps (sg13g2_sdfbbp_1, data falling, by 0.50 ps). reltol 1e-5 scattered the same way, and reltol 1e-6 gave a smooth line that the 0.2 ps rerun matched within 0.01 % in tau. The direct method now runs at reltol 1e-6. The convergence rerun reports Tw as well (tw_tight_ps), and the main job reruns dfxtp_1 rising, dlxtp_1 rising, dfrbp_1 falling and dlhq_1 falling. No Tw limit is added, because spec/limits.toml is locked.
     - reports/metastability.csv, tight columns
   * - 30
     - The sweep, the chain bench and the supply sweep have no step rule, and a 5 ps step there would show up as a difference from the direct constants.
     - medium
     - Every deck that is compared with the direct constants takes the direct method's step. The dense breakpoint source was not taken, because a corner just before a data corner stopped ngspice. The sweep's histogram runs use the direct method's settings.
     - asyncsettle/sweep.py for the sweep; asyncsettle:mtbf:chain and asyncsettle:supply:* in signoff/pending
   * - 31
     - On sg13g2_dlhq_1, data rising, the written tau and Tw come from the non-capturing side (tau 65.6 ps), while the capture side alone gives about 53 ps, and the 50 % figures come from the capture side.
     - high
     - Reported as a finding with both sides' figures, which `asyncsettle characterise` prints and keeps in build/fits. metastability_side is -1 for that edge, and the own check's hand calculation reads the fitted side from it. The early window, which is the capture side's here, is not written until the MTBF tool, which must then pair it with its own tau.
     - doc/user_guide.md, Results; asyncsettle:mtbf:tool in signoff/pending
   * - 32
     - A latch's hold taken as a 10 % push-out of its last 50 % crossing is a 50 % glitch criterion, because a data edge after the close moves the output only as a glitch.
     - medium
     - A latch's hold trial passes only where the output stays beyond the band edge, within 10 % of its rail, from the closing edge on.
     - tests/test_latch.py, band-edge lines in both senses and one hold entry at tight tolerances
   * - 33
     - clear_preset_var1 H and clear_preset_var2 L rested on one node of the netlist.
     - medium
     - A bench with SET_B and RESET_B both low, CLK low and high and D 0 and 1, shows Q high and Q_N low in all four cases.
     - tests/test_latch.py, set and clear together
   * - 34
     - One worker's death breaks the shared pool, and every cell then fails.
     - low
     - First kept, then fixed with the constraint tables. Each worker notes the job it starts, and when a worker is killed by a signal the pool is replaced, that job fails with one line naming its step and the signal, and every other job lost with the pool runs again. The command exits 1 and the other cells go on. After three replacements the remaining jobs are given up. The CPU seconds of each run are taken inside its worker, which runs one deck at a time.
     - tests/test_runner.py, a worker killed by SIGKILL in a shared pool and in a plain one, and the limit on replacements
   * - 35
     - td and s0 of a latch could come from different gate histories.
     - low
     - Both come from the same bench sequence (gate open from the start, closed, reopened, data, closing edge). A run of the gate closed at the start and opened as the last edge gave a transparent delay 1 ps to 2 ps shorter, drifting by 0.9 ps between 0.3 ns and 4 ns after the opening, so the hand calculation uses the method's sequence with a 3 ns lead.
     - tests/test_latch.py, latch td by hand

The make at fe39a38 then left two cells out of lib/, each with its row in signoff/pending. sg13g2_dlhq_1, data falling, missed the convergence of tau (2.03 % against 2 %), because its readings scatter below about 2.4e-15 s even at reltol 1e-6. sg13g2_sdfbbp_1, data falling, missed Tw refitted from the unseen points (1.50 ps against 1 ps), because its window is 68.3 ps and its log line bends within the fitted range up to Tw / 10. It missed by the same amount at reltol 1e-4, and its readings run smooth (the local slope moves by at most 1.04 ps between neighbouring grid points), so the bend and not the settings is the cause. Neither bound was eased, and neither fit range was moved to pass.

Review of the sweep method
--------------------------

The sweep method was built as the plan's section Sweep method describes, with these changes. The survival count carries the lattice's phase, and the latest cycle is counted but not fitted. The fit starts at multiples of the direct method's tau, at tau and at 2.3 tau. Each cycle runs on the direct method's bench with the clock at the sweep's period, a setting edge standing in for the measurement system's reset. Q and the window follow the capture side's Tw. The position and jitter decks write their waveforms with `wrdata`. One fresh review saw only the issue and the changed plan (the user guide's section The sweep method), by reading, and ran nothing. Its findings were then worked against the built code and the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - If the data's PWL were built from the positions, the position check would compare the lattice with itself, and a drift of Ta would never reach the deck.
     - high
     - Already so in the code, and now said in the user guide. The source times are placed every Ta from the first data edge, and the positions come from the formula in separate code. The planted fault runs the data at Tc (Q + P + 0.001) / Q, which puts the last edge of each sequence 1.8 ps (Q = 10) and 1.98 ps (Q = 100) off its position.
     - the rational-drift [[fault]] of signoff/sky130hd.toml; tests/test_sweep.py, drift caught in ngspice
   * - 41
     - The leads of the histogram runs are never read back, and six-digit times would put the second-latest cycle 9 % of a spacing off.
     - medium
     - Partly taken. Each lead reaches the deck as a six-digit part and its remainder, summed in the deck, the direct method's own way, so no time is written with six digits. A read-back of every run was not added, because a measure rounds to seven digits and a waveform file a run is bulk. The lattice's s0 lies 0.015 ps from the direct method's on sky130_fd_sc_hd__dfxtp_1, data rising, at a spacing of 0.058 ps.
     - tests/test_sweep.py, split lead sums back within 1e-24 s; tests/test_simulation.py, twelve-digit offset reaches the deck; the s0 columns of reports/sweep.md
   * - 42
     - The CI sample was not named, and at Tw / 10 the fits have too few points.
     - medium
     - CI runs sky130_fd_sc_hd__dlxtp_1, data falling, at Tw / 20 (342 runs). The fit from tau has enough cycles there, and the fit from 2.3 tau reports too few. The run-away figure is now given at the full spacing.
     - .ci/run; doc/user_guide.md, The sweep method
   * - 43
     - Tw moves with td as exp(difference / tau), so a td defined differently from the direct method's would make a false finding, as would a comparison with a two-sided or other-side Tw.
     - medium
     - Both td are normal captures read at the band, with the data 500 ps ahead in the sweep's bench and 1 ns ahead in the direct method's. They differ by at most 0.14 ps, which moves Tw by 0.2 %. The report gives both, and the direct figures in every row are the capture side's.
     - reports/sweep.md, td columns
   * - 44
     - A gate of one spacing (57 fs) on the lattice's s0 can fail a correct simulator, because the two benches differ.
     - medium
     - Taken. The lattice's s0 must lie within the balance-point bound of spec/limits.toml (1 ps) of the direct method's, and the difference is reported. The largest was 0.23 ps (sg13g2_dfrbp_1, data falling), where one spacing is 0.24 ps, so a gate of one spacing would have passed it by 0.01 ps.
     - reports/sweep.md, s0 columns
   * - 45
     - The root-sum-square leaves out the sample covariance of the two sequences, so about one run in twenty misses somewhere with a correct simulator, and the ratio to the nominal spread was not in the plan.
     - medium
     - The report gives each position's ratio to the injected and to the nominal spread and the correlation of the two sequences there. With the specified seeds every position passes, the largest correlation being 0.080 in size. A miss makes `asyncsettle sweep` exit 1 and would stand in signoff/pending with its figure.
     - reports/sweep.md, jitter table
   * - 46
     - The report's contents were not named.
     - low
     - The report names its run, gives the fit from tau as the sweep's figures with the fit from 2.3 tau beside it, and the plot of each edge goes under build/sweep.
     - reports/sweep.md
   * - 47
     - With Q odd a lead falls on the opening edge of a latch, where neither reference applies, and data within the opening ramp passes more slowly than either.
     - low
     - Taken. A latch's far cycle is held to the later of its two normal settlings, data plus transparent delay and opening edge plus opening-edge delay. Under the earlier rule, a data edge 17.5 ps after the opening edge of sky130_fd_sc_hd__dlxtp_1, data falling, came 0.489 tau late against a bound of 0.5, and 0.043 tau late under the new one.
     - tests/test_sweep.py, latch far cycle held to the later path
   * - 48
     - ngspice merges breakpoints closer than its minimum break, so jittered corners could be moved.
     - low
     - Not taken. At the deck's 250 ps maximum step the minimum break is about 12.5 fs, far below the 0.1 ps bound, and the jitter deck's worst edge error is 2.7e-21 s.
     - tests/test_sweep.py, jitter deck read back within 0.1 ps
   * - 49
     - The run counts ignored the 1601st window cycle.
     - low
     - Given as ranges, 3242 to 3244 runs for a flip-flop and 3244 to 3246 for a latch.
     - doc/user_guide.md, The sweep method


Review of mapping and timed paths
---------------------------------

The plan's section Mapping and timed paths was built as written, and one planted fault was added for its gate, the OpenSTA clock transition given in picoseconds. One fresh review saw only the issue and the changed plan. It ran OpenSTA on a made-up two flip-flop library of its own and read nothing else. Its findings were then worked against the built code and the runs, and a second planted fault and a second timing point came of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - With one load, the next D pin from the same library, and one clock slew, a library that names a wrong capacitance unit or slew derate keeps its arrival, because the load scales with the unit. The reviewer's OpenSTA run showed the arrival unchanged for pF relabelled fF and for a derate of 0.6.
     - high
     - Taken. Each library is also timed at a second point, halfway along the last slew and load intervals of its clock-to-Q table, with a capacitor on the first cell's output beyond the D pin. sta/paths.tcl fixes its command units to ns and pF, so the capacitor and slews reach OpenSTA in the same units whatever the library names. The committed dfxtp_1 library relabelled fF times the rising path at 811 ns in place of 1.28 ns.
     - tests/test_mapping.py, wrong capacitance unit and the hand calculation at both points; reports/timed_paths.csv, last-interval rows
   * - 51
     - A library with cell_rise and cell_fall swapped passes where the two differ by less than 10 %, and the first run's errors stayed within 1.1 %.
     - high
     - Not taken as proposed. Failing a library whose wrong pairing also passes would fail sg13g2_dfrbp_1, whose rise and fall differ by 0.03 ps at the measurement point, and the 10 % limit is the specification's. Swapped tables are caught by the sign-off's fresh ngspice runs of each table. In the project's own code the arrival is compared with the table of its own edge within 0.02 ps at both points, and in the last interval the edges differ by 147 ps to 480 ps, so a swap in the parser or the deck misses there by over 10 %.
     - tests/test_mapping.py, hand calculation and pairing by edge; the sign-off's arcs check
   * - 52
     - The only planted fault is in the harness, 1000 times off, so it shows that the gate runs but not that it resolves a fault near the limit.
     - medium
     - Taken. A second fault makes every cell_rise value of the committed dfxtp_1 library 12 % high. It misses by 13.1 % at the measurement point and 11.5 % in the last interval.
     - the slow-rise [[fault]] of signoff/sky130hd.toml
   * - 53
     - The deck takes its thresholds, ramp span, supply and temperature from the characterisation, so a library that labels any of them wrongly still agrees.
     - medium
     - Taken. The playback reads its crossings at the library's input and output thresholds and makes each ramp from its slew thresholds. A library whose nom_voltage or nom_temperature differs from its corner, whose rise and fall slew spans differ, or whose slew_derate_from_library is not 1, fails.
     - tests/test_mapping.py, stimulus from the library's thresholds and the five refusals
   * - 54
     - sg13g2_dlhq_1 and sg13g2_sdfbbp_1 are left out of lib/, so the techmap and the SG13G2 latch never run in CI, and a new library could be skipped.
     - medium
     - Partly taken. CI and `make paths` take every library in lib/ by its folder, not by name, so a new published library is timed. The two left-out cells are not rebuilt in CI, and their libraries stay out until they pass. The techmap runs in the tests on a tests/cases library with the cell's function, through mapping, the tie check and the playback deck. The written libraries of both left-out cells were timed once outside CI, and both passed within 0.84 %.
     - tests/test_mapping.py, scan flip-flop with and without the techmap; .ci/run; doc/user_guide.md, Mapping and timed paths
   * - 55
     - The plan named none of the tests the issue asks for and no CI time.
     - medium
     - The tests are in tests/test_mapping.py, and the user guide's CI time table gives the step's two-core time.
     - tests/test_mapping.py; doc/user_guide.md, CI time
   * - 56
     - The report's free-text first line trips ordinary CSV readers.
     - low
     - Not taken. The line starts with '#', as in reports/metastability.csv, and names the run for the whole file.
     - reports/timed_paths.csv
   * - 57
     - The second cell's Q is loaded in OpenSTA and left open in the deck.
     - low
     - Already not so. The deck loads the output port with the same D pin capacitance that OpenSTA gets.
     - tests/test_mapping.py, playback deck

Review of the constraint tables
-------------------------------

A held-out search of the first committed constraint tables, at 33 points between the nodes of 11 tables, missed max(5 %, 2 ps) at 13 points, by up to 4.1 times the bound, and 5 of the misses were optimistic. The grid nodes were reproduced within 0.04 ps, so the error was interpolation on a 3 by 3 index that was never refined. The plan's review (finding 40 of the plan's design review) had found that refining and checking every table on every cell would not fit the CI time. Both were worked with the code of this change, and the work itself found the last four rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 58
     - The held-out search above. On sky130_fd_sc_hd__dfxtp_1 the committed setup table, data rising, gave 80.49 ps at 157 ps clock and data slews where ngspice gives 73.52 ps.
     - high
     - Every constraint table (setup, hold, recovery, removal, pulse width) is refined like the delay tables, an axis gaining a midpoint wherever an interval centre misses max(5 %, 2 ps), for up to five rounds, and a table that still misses leaves its cell out. `asyncsettle check` searches every table again at two points on each axis, 157 ps (30 % into the starting index's first interval) and 70 % into the written index's last interval, which no refinement round uses, against max(5 %, 2 ps), and a miss leaves the cell out of lib/.
     - tests/test_constraints.py, refinement on bilinear, bending and stepped tables and the check's points and bound; tests/test_constraint_runs.py, one off-grid setup against a separate bench at tight tolerances; reports/constraints.csv
   * - 59
     - Finding 40 of the plan's design review: refinement and the off-grid check on every cell would add 17 to 43 minutes of CPU on two cores to CI.
     - high
     - The two sky130hd fault builds take their tables from lib/ (--attributes-only). CI refines only dfxtp_1's tables, in its complete rebuild, and checks off the grid every table of dfxtp_1 and one table of each other committed cell, a list in .ci/run and the user guide. Each search starts from the value its neighbours predict and stops at 0.1 ps, and interval centres are screened, so an entry of dfxtp_1 costs 7.5 transients where a full bisection cost 19.
     - doc/user_guide.md, CI time and Benchmark
   * - 60
     - Three refinement rounds, the delay tables' count, did not make dfxtp_1's tables hold. Setup and hold, data falling, still missed at a data slew of 40.6 ps by 1.98 and 1.11 times the bound, because the constraint bends along the clock slew where it crosses zero and the 2 ps floor is then the bound.
     - medium
     - Constraint tables get five rounds. dfxtp_1's setup table, data falling, needed all five and ends 8 by 10.
     - reports/constraints.csv; tests/test_constraints.py, a table that keeps missing is refused after the last round
   * - 61
     - A setup or hold run lasted up to 25 ns, most of it idle. The setting cycle ran at the table's clock slew, the normal run's data led by 1 ns plus two data ramps and a clock ramp, and the window lasted 3 ns past the clock ramp.
     - medium
     - The setting cycle runs at 50 ps, a setup search's normal run has its data ramp end 1 ns before the clock ramp starts, as do recovery and removal, and the window ends 1.5 ns after a clock ramp and half a data ramp. The window change left 16 entries of dfxtp_1 and 16 of dlxtp_1 unchanged to the last digit.
     - tests/test_constraint_runs.py, the search from a bracket against the whole range for each kind
   * - 62
     - With the shorter lead, a hold search's lowest trial could not end its data pulse before the clock edge on a slow data ramp, so both bracket ends stored the new level and the search failed.
     - medium
     - A hold search keeps the longer lead, one clock ramp and two data ramps beyond 1 ns.
     - the complete rebuild of dfxtp_1 in CI
   * - 63
     - A removal threshold moved to 90 % of the supply passed every test, because the probed entries swing rail to rail when removal fails.
     - medium
     - The removal test takes its measures and test from one function, and a deck with an output moved part way tests it.
     - tests/test_clear.py, a glitch of 5 %, 15 % and 45 % of the supply on Q and on Q_N

One fresh review then saw only the issue and the user guide's sections on the constraint searches, the refinement and the off-grid check, by reading, and ran nothing. Its findings were worked against the built code.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 64
     - The sections named no dead-worker handling, no removal test, no pending row for a table that never converges, no run in the report, no gate wording and no round count in the locked limits.
     - high
     - Partly taken, the rest already built. A killed worker and the removal threshold have their own rows (34, 63). A table that never converges fails its cell's characterisation with its worst miss, as every method failure does. The report's first line names its command, date and commit. A miss fails `asyncsettle check`, and with it CI, whatever signoff/pending holds. The round count stays in the code, because the locked limits have no key for it.
     - tests/test_runner.py; tests/test_clear.py; .ci/run
   * - 65
     - The fault builds would refine dfxtp_1 twice more, CI had no time estimate, and a newly published cell could be missing from CI's list.
     - high
     - Taken. Both fault builds take their tables from lib/, the two-core CI time is measured, and a test fails when a committed cell has no entry in CI's list.
     - tests/test_constraints.py, CI list; doc/user_guide.md, CI time
   * - 66
     - Corners search the whole range, so an unrefined table averages 12 to 15 transients an entry, and the counts before and after may differ in what they count.
     - high
     - Partly taken. Both counts include the normal run. Screen results of unsplit intervals are kept, as they were. Seeding the corners from the committed table was not taken, because a rebuild would then depend on the file it is compared with.
     - doc/user_guide.md, Benchmark
   * - 67
     - A negative constraint would get a bound of 2 ps, because 5 % of a negative value is negative.
     - medium
     - Already not so. The share is taken of the magnitude.
     - tests/test_constraints.py, accepted values of a negative constraint by hand
   * - 68
     - Points set 30 % and 70 % into the written index move towards the nodes where refinement went and leave the middle unchecked, and a table of one node would pass unchecked.
     - medium
     - Taken in part. The first point on each axis is fixed at 157 ps, 30 % into the starting index's first interval, and the second stays 70 % into the written last interval, so the last interval is still covered. Interior intervals are not checked, to keep four points a table in CI. An index of one point fails the check.
     - tests/test_constraints.py, off-grid points on refined indices and a one-point index
   * - 69
     - A kink near one end of an interval can leave its centre within the bound and its off-grid point beyond it, so refinement stops and the check then drops the cell.
     - medium
     - Not taken. The bounds are the specification's, and the check fails such a table, so a wrong table is never published.
     - reports/constraints.csv
   * - 70
     - A screen of the whole bound around the interpolated value judges 5 % of that value, while the check takes 5 % of the searched one.
     - low
     - Taken. Screens and the check's first brackets span exactly the searched values that the bound accepts, [t / 1.05, t / 0.95] or t plus and minus 2 ps, whichever is wider.
     - tests/test_constraints.py, accepted values by hand
   * - 71
     - A search whose widened bracket still has agreeing ends could return one of them as the constraint.
     - low
     - Already not so. The loop marks such a search failed, and its entry fails with both outcomes.
     - tests/test_constraints.py, searches beyond their range

The user guide against its benches
----------------------------------

A reading of the bench code against the user guide, with second simulations of sky130_fd_sc_hd__dlxtp_1, found one more fault.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 72
     - The guide misstated the window, the latch leads and the pulse-width state, and omitted that dlxtp_1's s0 and setup assume data unmoved since the bench start.
     - medium
     - Four statements now describe the benches, and the condition is stated.
     - doc/user_guide.md
