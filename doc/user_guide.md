# asyncsettle user guide

asyncsettle characterises flip-flops of the open kits with ngspice and writes one Liberty file per cell and corner. Besides the usual clock-to-Q and setup/hold tables, and the clear arcs, recovery, removal and pulse width of a cell with a clear pin, each file carries the metastability resolution constant tau and the window Tw of both output edges, measured by the direct balance-point method.

## The direct method

Each cell is simulated on the C-extracted layout netlist that `signoff extract` writes to build/extracted/CELL.spice, the netlist the sign-off simulates too. The device models, temperature, supply and .spiceinit settings are those of the sign-off's own decks (libs.tech/combined on sky130 with `set ngbehavior=hsa`, the kit's .spiceinit and `PDK=ihp-sg13g2` on SG13G2, `set num_threads=1` everywhere).

The bench drives the clock and data pins with straight ramps. A table slew S, measured between the 20 % and 80 % thresholds of the kit's header, is a full-swing ramp of S / 0.6. Every bench first stores the old data value with a full clock cycle, and then holds the clock at its active level for the whole measured window, so the back edge never reaches a resolving latch. The window after the decision edge lasts td + 14 tau.

| Step | What is run | Runs an edge |
|---|---|---|
| Normal delay | td is clock-to-Q with data 1 ns ahead of the decision edge, read at the band and at 50 % | 1 |
| Balance point | s0 is bisected in one ngspice control loop: both bracket ends (-200 ps and +400 ps), 10 coarse steps, both ends of the fine stage, and 19 fine steps of an integer count of one quantum | 33 |
| Log grid | dt = s - s0 from 1e-15 s to 1e-11 s at 8 points a decade, one point below, on both sides of s0 | 68 |
| Fit | tcq = a - tau ln(dt) by least squares on the even grid points from 1e-15 s to Tw / 10 of a first estimate, with td fixed, so Tw = exp((a - td) / tau), once at the band and once at 50 % | none |

The data offset reaches the deck as three parameters, a coarse value, a count of quanta and dt, summed in the deck, because ngspice's `$&` substitution keeps six significant digits. The fine stage fixes the rounded coarse value and bisects an integer count, so every trial offset reaches the deck exactly and s0 is known to about 1e-18 s.

Capture is judged from the output level at the end of the window, never from a first crossing, and each data edge is fitted on the side of s0 whose resolution comes late. Where the fit shows that the window was shorter than td + 14 tau, the balance point and grid are run again with a longer window, up to two times, and the edge fails after that.

### Reading the resolution time

Each run is read where the output last leaves the band between 10 % and 90 % of the supply after the decision edge. That is its last crossing of 90 % where it ends high and of 10 % where it ends low. td is read at the same level, so tau, Tw and td belong together. The Liberty tables keep the kit's 50 % thresholds.

| Output at the end of the window | Reading |
|---|---|
| above 90 % of the supply | last crossing of 90 % |
| below 10 % of the supply | last crossing of 10 % |
| inside the band | none, and the run fails, because the window was too short |
| settled, with no crossing after the decision edge | none, as for an early-side run that never left its rail |

The band is read because a latch's output can drift through 50 % while the latch is still undecided, so that the last 50 % crossing stops growing as dt shrinks and tau reads low. The same runs are fitted at 50 % as well, and both fits are written. The balance point's bisection still judges each trial by the side of 50 % the output is on at the end of the window, because a trial within a few quanta of s0 may not have left the band by then.

| Figure per edge | Meaning |
|---|---|
| c | the band reading less the 50 % reading, median over the fitted runs on the late side |
| c' | td at the band less td at 50 %, at the normal capture |

Tw at the band equals Tw at 50 % times exp((c - c') / tau) where c is the same at every fitted run. On the early side of s0, where the output leaves the band and comes back after td, its band readings give an early window. It is fitted with the late side's tau fixed and referenced to the late side's td at the band, because the output fails by still being inside the band at the sampling time, whichever side of s0 the data fell on. An early side with fewer than three such runs in the fitted range has no window. The early window is printed by `asyncsettle characterise` and kept in build/fits, and is not written to the Liberty file yet.

Each bench adds a crossing mark to every output, a copy of it led by a step from the supply to ground in the first 4 ps. A last-crossing measure of any level then always finds a crossing, even for an output that starts inside the band.

A run that fails, or a measure that finds no crossing where one is expected, stops the job with its deck and log kept in build/runs. Simulation logs are cached under build/cache by a hash of deck, netlist and settings. Fits, checks and Liberty files are recomputed on every run.

| Setting | Production | Tight |
|---|---|---|
| reltol | 1e-4 | 1e-6 |
| abstol, vntol | 1e-15, 1e-9 | 1e-15, 1e-9 |
| maximum step | 4.9937 ps | 0.99873 ps |
| integration | gear | gear |

The maximum steps sit just under 5 ps and 1 ps, because a ramp spanning a whole number of maximum steps can stop ngspice with a time step too small at the ramp's corner.

## Tables

| Liberty content | Source |
|---|---|
| Units, thresholds, slew derate, nominal and operating conditions | the kit's shipped header, read with liberty-parser |
| Function and ff group | cells/CELL.toml |
| Area | the kit's LEF |
| Input pin capacitance | charge drawn by a ramp into the pin, over the swing, rise and fall |
| CLK-to-Q delay and transition, rise and fall | own runs on the kit's index for that arc, with points added where a simulated cell centre misses bilinear interpolation by 5 % or 2 ps |
| Setup and hold, rise and fall | own runs on a 3 by 3 index of clock and data slews (10, 500, 1500 ps) |
| Metastability attributes | the direct method, as cell-level user attributes declared with define() |

The setup or hold time is the data offset at which clock-to-Q pushes out 10 % over its normal value, or the cell fails to store, found by 16 bisection steps in one control loop after both bracket ends are run.

| Attribute (per edge, _rise or _fall) | Meaning | Unit |
|---|---|---|
| metastability_tau | tau, read at the band | time_unit |
| metastability_tw | Tw, one-sided, on the late side, read at the band | time_unit |
| metastability_balance | s0, data before the decision edge | time_unit |
| metastability_td | td at the band, the delay that Tw is referenced to | time_unit |
| metastability_td_50 | td at 50 % | time_unit |
| metastability_tau_50, metastability_tw_50 | tau and Tw of the same runs read at 50 %, for comparison | time_unit |
| metastability_band_offset | c | time_unit |
| metastability_side | +1 where the late side is the capture side, -1 otherwise | none |
| metastability_window | the window after the decision edge | time_unit |
| metastability_fit_low, metastability_fit_high | the fitted range of dt | time_unit |
| metastability_clock_slew, metastability_data_slew | the ramps of the measurement point (50 ps), once per cell | time_unit |
| metastability_load | the load on each output at the measurement point (5 fF), once per cell | capacitive_load_unit |

Times are written in the kit's time unit with twelve significant digits, so s0 keeps 1e-20 s. The _rise attributes belong to data rising, that is Q rising on a non-inverting output.

### Loads on the outputs

Every bench loads each output of the cell alike, as the sign-off's benches do. On sg13g2_dfrbp_1 this puts the same capacitor on Q and Q_N.

| Result | Load on each output (Q, and Q_N where the cell has it) | Clock and data ramps |
|---|---|---|
| CLK-to-Q delay and transition tables | the table's load index | clock by the slew index, data 50 ps |
| clear and preset tables | the table's load index | clear by the slew index, clock and data 50 ps |
| setup, hold, recovery, removal, pulse width | 5 fF | by the constraint index, the other input 50 ps |
| input pin capacitance | 5 fF | the measured pin 50 ps |
| metastability attributes | 5 fF | clock and data 50 ps |

The load matters. A second simulation of sg13g2_dfrbp_1 with Q_N left open gave td 4.2 ps higher and Tw 1.1 ps wider on the rising edge, and Q 2.6 ps to 7.9 ps slower than the table across its index. Each written library repeats its load and ramps in a comment beside the metastability attributes.

### The clear pin

sg13g2_dfrbp_1 has an active-low clear, RESET_B. Its library carries the clear arcs of both outputs, recovery and removal against CLK, and the minimum pulse width of RESET_B.

| Group | pin, related_pin | timing_type, timing_sense | Tables | Index |
|---|---|---|---|---|
| clear of Q | Q, RESET_B | clear, positive_unate | cell_fall, fall_transition | the kit's index for RESET_B to Q, with points added where a cell centre misses |
| clear of Q_N | Q_N, RESET_B | preset, negative_unate | cell_rise, rise_transition | the same index |
| recovery | RESET_B, CLK | recovery_rising | rise_constraint | CLK slew by RESET_B slew (10, 500, 1500 ps) |
| removal | RESET_B, CLK | removal_rising | rise_constraint | the same index |
| pulse width | RESET_B, RESET_B | min_pulse_width | fall_constraint | RESET_B slew (10, 500, 1500 ps) |

Q_N rises when the clear is asserted. A Liberty clear arc sets its output low, so the arc of Q_N is a preset arc, as in the kit's own library.

| Bench | Sequence | Result |
|---|---|---|
| clear arc | One clock edge stores a one. CLK and D then move to one of four side states (each 0 or 1), and RESET_B falls. | The delay runs from RESET_B's 50 % point to the output's last 50 % crossing. Each entry is the largest delay and the largest transition over the four side states. |
| recovery | RESET_B is asserted from the start, D is high, and RESET_B is released s ahead of the one rising CLK edge. | The least s at which the edge stores the one with clock-to-Q at most 10 % over its value for a release 1 ns ahead of both ramps. |
| removal | The same bench, with RESET_B released r after the CLK edge. | The least r at which neither output leaves its rail by more than 10 % of the supply, so that the edge is ignored. |
| pulse width | As the clear arc up to the side state, then a low pulse on RESET_B whose 50 % points lie w apart. | The least w after which Q falls within 10 % of its delay for a pulse 1 ns longer than its ramp, taken in the slowest of the four side states. |

A pulse shorter than its ramps becomes a triangle whose sides are the two ramps. Its apex is cut 0.1 ps short on each side to keep the source's time points apart. Each search runs 16 bisection steps in one control loop after both bracket ends. On sg13g2_dfrbp_1 the slowest side state is CLK high and D low, which makes the clear of Q about 10 % slower than CLK low at the fastest slews.

## Results

The committed libraries hold these figures. They come from `make` on a clean clone of commit f4ccde7 on 2026-12-20, whose two steps are `asyncsettle characterise sky130_fd_sc_hd__dfxtp_1 sg13g2_dfrbp_1 --out build/lib` and `asyncsettle check ... --publish lib --report reports/metastability.csv`. reports/metastability.csv carries them with the check figures. Every run is read at the band.

| Cell | Edge | td (ps) | s0 (ps) | tau (ps) | Tw (ps) | Fitted dt (s) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | rise | 385.72 | 43.485 | 69.19 | 5.686 | 1e-15 to 3.2e-13 |
| sky130_fd_sc_hd__dfxtp_1 | fall | 351.99 | 101.202 | 62.95 | 10.466 | 1e-15 to 5.6e-13 |
| sg13g2_dfrbp_1 | rise | 210.54 | 114.675 | 75.82 | 19.280 | 1e-15 to 1e-12 |
| sg13g2_dfrbp_1 | fall | 203.17 | 118.572 | 70.39 | 23.949 | 1e-15 to 1.8e-12 |

The same runs read at 50 %, with the band offsets c and c':

| Cell | Edge | td at 50 % (ps) | tau at 50 % (ps) | Tw at 50 % (ps) | c (ps) | c' (ps) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | rise | 322.89 | 69.18 | 5.683 | 62.94 | 62.83 |
| sky130_fd_sc_hd__dfxtp_1 | fall | 324.83 | 62.66 | 10.578 | 28.22 | 27.16 |
| sg13g2_dfrbp_1 | rise | 183.09 | 75.55 | 19.204 | 29.59 | 27.44 |
| sg13g2_dfrbp_1 | fall | 182.90 | 68.70 | 25.532 | 25.47 | 20.27 |

On every edge the late side is the capture side. The 50 % figures equal those of the libraries made at 50 % at commit a6c9896 within 0.1 %, and the extracted sky130_fd_sc_hd__dfxtp_1, data rising, lands within 0.5 % of the figures the plan quoted at 50 % (td 322.7 ps, s0 43.48 ps, tau 69.5 ps, Tw 5.7 ps). On the flip-flops the band moves td by 8 % to 19 % and tau by at most 2.5 %. Tw moves by less than 2 % on three edges and by -6 % on sg13g2_dfrbp_1, data falling, where c exceeds c' by 5.2 ps and grows as dt shrinks, so that tau rises too.

The falling edge of sky130_fd_sc_hd__dfxtp_1 bends away from the log line above about 1e-13 s, so its fit at the band has a worst residual of 5.8 ps where the rising edge has 0.9 ps. On sg13g2_dfrbp_1 tau is larger than td / 2 and Tw is three to five times that of dfxtp_1, so the fitted range reaches past 1 ps.

The clear pin of sg13g2_dfrbp_1, from the same run:

| Figure at the fastest slews (10 ps, clear arcs 18.6 ps and 1 fF) | Value |
|---|---|
| RESET_B falling to Q falling | 239.4 ps |
| RESET_B falling to Q_N rising | 208.1 ps |
| recovery | 170.8 ps |
| removal | -116.2 ps |
| pulse width of RESET_B low | 114.8 ps (453.4 ps at 500 ps slew, 741.4 ps at 1500 ps) |

No cell centre of the clear tables missed 5 % or 2 ps on the kit's 7 by 7 index, so no point was added.

| Sign-off figure (`.ci/run` on a clean clone of 0b5b925, 2026-12-20) | sky130hd | sg13g2 |
|---|---|---|
| median error of delays and slews against the kit's tables (bound 10 %) | 5.6 % | 1.7 % |
| median error of constraints against the kit's tables (not judged) | 10.8 % | 22.0 % |
| items of the arcs check, all passed | 14 | 34 |

The sg13g2 median counts the clear tables. The constraint figures differ from the kits' because the definitions differ. This project takes the 10 % push-out of clock-to-Q (or, for removal, a 10 % excursion from the rail), and the sign-off checks that the cell works at each setup, hold, recovery, removal and pulse width and is disturbed 30 % short of it.

## Using it

| Command | Result |
|---|---|
| `make` | extracts the netlists, characterises the cells of the Makefile into build/lib, checks them, copies those that pass into lib/ and writes reports/metastability.csv |
| `make test` | builds the Python environment, extracts the netlists where they are missing, and runs the tests |
| `asyncsettle cells` | lists the described cells with their kit and corners |
| `asyncsettle characterise CELL ...` | characterises cells into build/lib/KIT/CELL__CORNER.lib (`--out DIR` for another folder) |
| `asyncsettle characterise CELL ... --attributes-only` | runs the direct method again for every named cell and takes its tables and capacitances from its library in lib/ |
| `asyncsettle check LIB ...` | plays the written models back in ngspice and writes build/reports/metastability.csv (`--report CSV` for another file) |
| `asyncsettle check LIB ... --publish lib` | also copies each library that passed into lib/KIT |
| `asyncsettle --version` | prints the version |

The commands run as `build/venv/bin/python -m asyncsettle` or, with build/venv/bin on PATH, as `asyncsettle`. Each option's help gives its default. Every command runs one worker a core (ASYNCSETTLE_WORKERS sets the count) and one ngspice process a deck, and prints its progress on lines led by the seconds since it started.

Simulation logs are cached under build/cache, so a second `make` with unchanged decks takes its results from the cache and finishes in about a minute. To force fresh simulations, give `--fresh` to `characterise` or `check`, which reruns every simulation and overwrites its cache entry, or remove build/cache.

| Exit status | Meaning |
|---|---|
| 0 | done, and every checked library passed |
| 1 | a method failure (no switch with data 1 ns ahead, a table whose cell centres still miss), a failed ngspice run, or a check that missed |
| 2 | a bad input (an unknown cell, corner or kit, a PDK_ROOT without the kit, a missing library for `--attributes-only`) or a missing tool (ngspice, or `signoff` where a netlist must be extracted) |

Every error is one line on standard error, and a bad input writes nothing. `check` still writes a report row for every library it was given, with the reason, when a tool is missing. Stopping a command with Ctrl-C or SIGTERM ends its workers and their ngspice runs.

## Own checks

`asyncsettle check` reads each written Liberty file and plays the model back in ngspice on build/extracted/CELL.spice, read directly and not through the netlist preparation. It fails when any check misses or cannot run. A library that misses leaves lib/ as it is, and the check prints the row to add to signoff/pending and the `git rm` that takes the committed copy out, so that removing a committed library is always a commit of its own. The report holds one row for each edge of every library given, sorted by kit, cell and edge, and a library that cannot be checked gets its rows with the reason.

Every playback run is read at the band, as the characterisation is, and a run still inside the band at the end of its window fails its check.

| Check | Bound |
|---|---|
| Unseen points | worst of abs(error) / max(5 % of tcq, 2 ps) at most 1, over the odd grid points inside the fitted range and the grid point beyond each end |
| Balance point | the output settles beyond the band at the new level at s0 + 1 ps, and at the old level at s0 - 1 ps |
| Tw | Tw refitted from the unseen-point runs with td fixed, within 1 ps |
| tau against a hand calculation | the two-point slope of the first and last unseen points inside the range, within 5 % |
| Convergence | sky130_fd_sc_hd__dfxtp_1, data rising, at tight tolerances: s0 within 0.1 ps and tau within 2 % |

These bounds are those of spec/limits.toml.

## Sign-off

`signoff run signoff/sky130hd.toml` and `signoff run signoff/sg13g2.toml` judge the committed libraries: OpenSTA and Yosys read them, the functions match the transistors, each table agrees with fresh ngspice runs, and the median against the kit's own tables is within 10 %. The [[rebuilt]] entries compare each committed library with the one CI rebuilds into build/lib. Only SIGNOFF PASS is signed off. What is not built yet stands in signoff/pending.

| Fault (tests/faults) | Caught by |
|---|---|
| log10_fit.patch, the fit takes log10 of dt | rebuilt, on tau and Tw of sky130_fd_sc_hd__dfxtp_1 |
| long_master_latch.patch, X10 of the dfxtp_1 master latch at twice its length in the netlist preparation | rebuilt, on s0, tau and Tw of sky130_fd_sc_hd__dfxtp_1 |

## Notes

Tw is one-sided, as fitted. It counts only the data edges on the late side of s0, following the convention of the Kinniment slides titled Results (the second set). Data arriving on the other side also leaves the master undecided for a while. Where that side's output leaves the band and returns after td, it has an early window of its own (see Reading the resolution time). On both committed cells no early-side run of the grid left the band, so neither has one.

## CI time

CI runs `bash .ci/run` on a fresh clone. These times were measured with `taskset -c 0,1 bash .ci/run` on a clean clone of commit a6c9896 on 2026-12-20, with an empty HOME and an empty cache, so on two cores. The estimates are the plan's, and its total also counts parts that are not built yet (sweep checks, MTBF, CharLib and supply-sweep samples).

| Step | Measured on two cores | Plan's estimate |
|---|---|---|
| Python environment and packages | 27 s | 3 min |
| extraction of the two netlists | 2 s | 1 min (six netlists) |
| sky130_fd_sc_hd__dfxtp_1 complete | 193 s | 3 min |
| sg13g2_dfrbp_1 metastability attributes | 41 s | 3 min |
| own checks of both libraries, with the convergence run | 65 s | 4 min |
| tests (`make test`) | 100 s | not estimated |
| two sign-off runs, with the two faults | 218 s | 15 min |
| total | 646 s (11 min) | 44 min against a 60 min limit |

The same steps took 1370 s at commit 59b89b0 on 2026-12-19, on another host. With all eight cores of this host, `.ci/run` on a clean clone of commit 0b5b925 took 362 s. The complete dfxtp_1 run is still the largest step besides the faults. Its 36 setup and hold searches run 19 transients each, and the searches at 1500 ps slews simulate about 17 ns at a 5 ps step.
