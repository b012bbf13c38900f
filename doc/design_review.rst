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
     - Not built yet.
     - asyncsettle:sweep:* in signoff/pending
   * - 5
     - The jitter check against the nominal sigma failed a correct simulator about one time in three.
     - medium
     - Not built yet.
     - asyncsettle:sweep:* in signoff/pending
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
     - Not built yet.
     - asyncsettle:sweep:* in signoff/pending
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
     - Not built yet. The fit must start at 2.3 tau, with far cycles shown to settle before that.
     - asyncsettle:sweep:* in signoff/pending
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
     - Still open. Refitting the grids of the committed run (build/fits) on the even points up to Tw / 100 moves Tw by -4 % (dfxtp_1 rise), -20 % (dfxtp_1 fall), -12 % (dfrbp_1 rise) and -1 % (dfrbp_1 fall), and tau by at most +3 %. The fit range is the plan's and is kept until the sweep method gives a second estimate.
     - named in the closing note of this work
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
     - Not built yet. The direct method's reading gives the 50 % and the band time of every output from the same deck, which the sweep will use for its reference delays.
     - asyncsettle:sweep:* in signoff/pending
   * - 26
     - The early side's window referenced to its own 10 % point comes out five to seven times too large on dlxtp_1.
     - medium
     - The early side is fitted with the late side's tau fixed and referenced to the late side's td at the band. On both committed cells no early-side run left the band, so neither has an early window. Writing and playing back the early window comes with the MTBF tool.
     - tests/test_reading.py, early side that resolves like the late side; asyncsettle:mtbf:tool in signoff/pending for the written attribute
