# asyncsettle user guide

asyncsettle characterises flip-flops and latches of the open kits with ngspice and writes one Liberty file per cell and corner. Besides the usual clock-to-Q (for a latch GATE-to-Q and D-to-Q) and setup/hold tables, and the arcs, recovery, removal and pulse width of each clear or preset pin, each file carries the metastability resolution constant tau and the window Tw of both output edges, measured by the direct balance-point method. The rational-frequency sweep measures tau and Tw a second way, from a settling-time histogram, for comparison.

| Cell | Kit | Kind | Decision edge | Held inputs |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | sky130hd | flip-flop | CLK rising | none |
| sky130_fd_sc_hd__dfrtp_4 | sky130hd | flip-flop with clear | CLK rising | RESET_B high |
| sky130_fd_sc_hd__dlxtp_1 | sky130hd | latch, open while GATE is high | GATE falling | none |
| sg13g2_dfrbp_1 | ihp-sg13g2 | flip-flop with clear | CLK rising | RESET_B high |
| sg13g2_dlhq_1 | ihp-sg13g2 | latch, open while GATE is high | GATE falling | none |
| sg13g2_sdfbbp_1 | ihp-sg13g2 | scan flip-flop with set and clear | CLK rising | SCE low, SCD low, SET_B and RESET_B high |

Each cell is described in cells/CELL.toml: its pins and their roles, the decision edge, the held inputs, the nodes of its master latch (the storage loop of a latch) and its Liberty function.

## The direct method

Each cell is simulated on the C-extracted layout netlist that `signoff extract` writes to build/extracted/CELL.spice, the netlist the sign-off simulates too. The device models, temperature, supply and .spiceinit settings are those of the sign-off's own decks (libs.tech/combined on sky130 with `set ngbehavior=hsa`, the kit's .spiceinit and `PDK=ihp-sg13g2` on SG13G2, `set num_threads=1` everywhere).

The bench drives the clock and data pins with straight ramps. A table slew S, measured between the 20 % and 80 % thresholds of the kit's header, is a full-swing ramp of S / 0.6. Every bench first stores the old data value with a full clock cycle, and then holds the clock at its active level for the whole measured window, so the back edge never reaches a resolving latch. The window after the decision edge starts at 8 times the normal delay at the band (a latch's transparent delay) and is lengthened where it is shorter than td + 14 tau.

A latch runs on the same bench with its clock inverted. The gate is open from the start, so Q follows the old data. It closes, opens again, the data edge arrives while it is open, and the gate closes at the decision edge and stays closed to the end of the window. The balance point, grid and fit are taken against that closing edge. td of a latch is its transparent D-to-Q delay less s0, so that for every cell Tw is the offset at which the log line meets the normal delay. The transparent delay comes from the normal-delay run of the same bench, data 1 ns before the closing edge, read from the data's 50 % point to the output's band exit.

These figures hold for data that has stood at its old level since the start of the bench. On sky130_fd_sc_hd__dlxtp_1 a data change shortly before the measured edge leaves charge on the stacked nodes of the input stage, which moves s0 earlier while tau and Tw stay.

| Step | What is run | Runs an edge |
|---|---|---|
| Normal delay | td is clock-to-Q with data 1 ns ahead of the decision edge, read at the band and at 50 % (a latch's transparent delay less s0) | 1 |
| Balance point | s0 is bisected in one ngspice control loop: both bracket ends (-200 ps and +400 ps), 10 coarse steps, both ends of the fine stage, and 19 fine steps of an integer count of one quantum | 33 |
| Log grid | dt = s - s0 from 1e-15 s to 1e-11 s at 8 points a decade, one point below, on both sides of s0 | 68 |
| Fit | tcq = a - tau ln(dt) by least squares on the even grid points from 1e-15 s to Tw / 10 of a first estimate, with td fixed, so Tw = exp((a - td) / tau), once at the band and once at 50 % | none |

The data offset reaches the deck as three parameters, a coarse value, a count of quanta and dt, summed in the deck, because ngspice's `$&` substitution keeps six significant digits. The fine stage fixes the rounded coarse value and bisects an integer count, so every trial offset reaches the deck exactly and s0 is known to about 1e-18 s.

Capture is judged from the output level at the end of the window, never from a first crossing, and each data edge is fitted on the side of s0 whose resolution comes late. Where the fit shows the window short, the balance point and grid are run again with a window of the normal delay plus 14 times 1.1 the fitted tau, up to two times, and the edge fails after that.

### Reading the resolution time

Each run is read where the output last leaves the band between 10 % and 90 % of the supply after the decision edge. That is its last crossing of 90 % where it ends high and of 10 % where it ends low. td is read at the same level, so tau, Tw and td belong together. The Liberty tables keep the kit's 50 % thresholds.

On sg13g2_dlhq_1, data rising, the late side is the one that does not capture. Its outputs rise part of the way and fall back, never reaching 50 %, and come back below 10 % later than the capturing side leaves 90 %. That side is fitted, as for every edge, and metastability_side is -1. The figures read at 50 % and c always come from the capture side, because a run that does not capture may never reach 50 %.

| Output at the end of the window | Reading |
|---|---|
| above 90 % of the supply | last crossing of 90 % |
| below 10 % of the supply | last crossing of 10 % |
| inside the band | none, and the run fails, because the window was too short |
| settled, with no crossing after the decision edge | none, as for an early-side run that never left its rail |

The band is read because a latch's output can drift through 50 % while the latch is still undecided, so that the last 50 % crossing stops growing as dt shrinks and tau reads low. The capture side's runs are fitted at 50 % as well, and both fits are written. The balance point's bisection still judges each trial by the side of 50 % the output is on at the end of the window, because a trial within a few quanta of s0 may not have left the band by then.

| Figure per edge | Meaning |
|---|---|
| c | the band reading less the 50 % reading, median over the fitted runs on the capture side |
| c' | td at the band less td at 50 %, at the normal capture |

Tw at the band equals Tw at 50 % times exp((c - c') / tau) where c is the same at every fitted run. On the early side of s0, where the output leaves the band and comes back after td, its band readings give an early window. It is fitted with the late side's tau fixed and referenced to the late side's td at the band, because the output fails by still being inside the band at the sampling time, whichever side of s0 the data fell on. An early side with fewer than three such runs in the fitted range has no window. The early window is printed by `asyncsettle characterise` and kept in build/fits, and is not written to the Liberty file yet.

Each bench adds a crossing mark to every output, a copy of it led by a step from the supply to ground in the first 4 ps. A last-crossing measure of any level then always finds a crossing, even for an output that starts inside the band.

A run that fails, or a measure that finds no crossing where one is expected, stops the job with its deck and log kept in build/runs. Simulation logs are cached under build/cache by a hash of deck, netlist and settings. Fits, checks and Liberty files are recomputed on every run.

| Setting | Direct method | Direct method, tight | Tables, constraints, clear and preset pins | The same, tight |
|---|---|---|---|---|
| reltol | 1e-6 | 1e-6 | 1e-4 | 1e-6 |
| maximum step | 0.99873 ps | 0.19873 ps | 4.9937 ps | 0.99873 ps |
| abstol, vntol | 1e-15, 1e-9 | 1e-15, 1e-9 | 1e-15, 1e-9 | 1e-15, 1e-9 |
| integration | gear | gear | gear | gear |

The direct method runs every deck (normal delay, balance point, grid and the playback of the own checks) at the finer settings. s0 follows the data edge's passage through the open master, and at a 5 ps step it sat up to 0.78 ps from its converged value (sky130_fd_sc_hd__dlxtp_1, data rising), where the convergence bound is 0.1 ps. The step is what matters for s0, because reltol 1e-6 at 5 ps still left 0.56 ps. At the 1 ps step the readings need reltol 1e-6 as well. With 1e-4 or 1e-5 the resolution times of sg13g2_dfrbp_1, data falling, scattered by several ps below dt = 1e-14 s (the local slope swung between 41 ps and 80 ps from one grid point to the next), and its Tw refitted from the unseen points missed the 1 ps bound. The tight columns are used by the convergence rerun and by the second simulations of the tests. The steps sit just under round values, because a ramp spanning a whole number of maximum steps can stop ngspice with a time step too small at the ramp's corner.

## The sweep method

The sweep reproduces the rational-frequency measurement of Characterization of a Metastability Measurement System (Cantoni and Walker, Sections II and III) in ngspice. The clock runs at a period Tc of 2 ns and the data at Ta = Tc (Q + P) / Q. Each data edge n leads the clock edge it is assigned to by x_n Tc, with x_n = frac(x0 - n rho), rho = P / Q and x0 = rho / 2 (Section II.A and II.B). The data stays high for floor((Q + P) / 2) steps of Tc / Q, so its falling edges lie on the same lattice as its rising ones.

The source times and the computed positions come from separate code. The data edges are placed every Ta from the first one, and the positions come from the formula in whole multiples of Tc / (2 Q), which keeps them exact however long the sequence. With x0 = rho / 2 no lead falls on a decision edge. asyncsettle/sweep.py computes both, and asyncsettle/study.py runs the checks and writes reports/sweep.md.

| Part | Setting | Check |
|---|---|---|
| Positions | ideal sources, P = 1, Q = 10 and Q = 100, one full sequence each | every lead, rising and falling, equals its computed position within 1 ps, and the rising leads take Q distinct values spaced Tc / Q within 1 ps |
| Jitter | Q = 10, P = 1, 200 samples a position, Gaussian jitter of 10 ps on every edge of both sources, seeds 1901 (clock) and 1902 (data) | each position's spread equals the root-sum-square of the sample deviations injected there within 10 %, and each lead equals its ideal value plus the clock's jitter less the data's within 0.1 ps |
| Histogram | P = 1, Tc / Q below Tw / 100, the cycles within 8 Tw of s0, 20 far cycles | the captures split the window at one lead, which lies within 1 ps (the balance-point bound) of the direct method's s0, and every far cycle settles before its reference plus tau / 2 |

### Position and jitter decks

The position and jitter decks drive two capacitors, equal to the cell's data and clock pin capacitance from its own capacitance runs, with the PWL sources. Straight ramps of the measurement point's slew are centred on each edge. The deck writes both waveforms with `wrdata` at 16 digits, and the 50 % crossings are interpolated from them. The deck does not use `meas`, because ngspice rounds a measured time, and the `at=` value of a measure, to seven digits, which is 1 ps at 4 us. The position check finds the clock edge after each data edge in the waveform. The jitter check takes each data edge against the clock edge its cycle index assigns, so jitter can never move it to the next period. The clock's draws go to its decision edges and then its other edges, the data's to its rising and then its falling edges, so each edge's own displacement is read back by index.

### Histogram runs

A full sequence has Q cycles, about 35,000 for sky130_fd_sc_hd__dfxtp_1, so only the cycles whose data edge falls within 8 Tw of the direct method's s0 are simulated, one short run each, and 20 far cycles spread evenly over the rest of the period. Q and the window follow the Tw of the capture side, which is the written one unless the late side is the early one (sg13g2_dlhq_1, data rising). A window cycle's lead is taken from the nearest decision edge, so a cycle whose data follows that edge has a negative lead and does not capture.

Each cycle runs on the direct method's bench and settings, with the clock at the sweep's period: a setting edge that stores the old data, the other edge Tc / 2 later, and the decision edge Tc after the setting edge. The setting edge stands in for the reset of the measurement system, which leaves the cell at the old level before each data edge. The run lasts the normal delay at the band plus 14 tau after the decision edge, with the direct method's fitted tau, and is read at the band like a direct-method run. Forty cycles share one ngspice process. A deck that ngspice stops with a time step too small runs again with a maximum step of 0.99871 ps instead of 0.99873 ps. That happened once in the full study, at a data corner of sky130_fd_sc_hd__dfrtp_4, data rising, lead 75.366 ps, where moving the bench 0.1 ps or 0.37 ps later did not help and a step 2e-5 shorter or longer did, the band exit moving by 2 fs.

Each histogram also runs reference captures in the same bench and reads them at the band. A flip-flop's far cycle must leave the band less than tau / 2 after its decision-edge delay, taken with the data Tc / 4 ahead. A latch's output follows the later of two paths, the data through the open gate (its transparent delay, data Tc / 4 ahead) and the opening gate passing data that arrived while it was closed (its opening-edge delay, data 3 Tc / 4 ahead). A far cycle of a latch is held to the later of the two settlings, because data arriving within the gate's opening ramp passes more slowly than the transparent delay alone. On sky130_fd_sc_hd__dlxtp_1, data falling, a data edge 17.5 ps after the opening edge came 0.489 tau after its transparent delay, and 0.043 tau after the later of the two. The sweep's own td is the flip-flop's reference delay, or the latch's transparent delay less the lattice's s0.

| Runs | Per data edge |
|---|---|
| window cycles | 16 Tw / (Tc / Q), 1600 or 1601 at Tw / 100 |
| far cycles | 20 |
| reference captures | 1 for a flip-flop, 2 for a latch |
| per cell, both edges | 3242 to 3244 for a flip-flop, 3244 to 3246 for a latch |

`make study` runs the source checks and the full histograms of the six cells. CI runs the source checks and one histogram, sky130_fd_sc_hd__dlxtp_1 with data falling at a spacing of Tw / 20, which takes 342 runs. At that spacing fewer than four cycles settle 2.3 tau past td, so its second fit reports too few cycles.

### Fit of the settling times

The survival count N(t) of capture-side settling times beyond td + t follows Q Tw exp(-t / tau) / Tc, with Q the length of the whole sequence. On a lattice the count is a staircase that lies up to one count off that curve, depending on where s0 falls between two positions. At t = tau the count is near 37 at a spacing of Tw / 100, so a plain fit of ln N(t), with the count taken at r - 1/2, moved tau by up to 8 % with that phase on the exact lattice of sky130_fd_sc_hd__dfxtp_1, data rising (25 positions of s0 across one spacing). The fit therefore takes the count as Q Tw exp(-t / tau) / Tc + c, with the lattice's phase c between 0 and 1. The r-th latest settling time then satisfies T = td + tau ln(Q Tw / Tc) - tau ln(r - c), and tau, Tw and c are fitted to it by least squares in time. The latest cycle is counted but not fitted, because it lies anywhere from 0 to one spacing past s0 and can reach below the simulator's floor. A cycle still inside the band at the window's end is counted as one of the latest.

The fit starts at t = tau, as the plan sets it, and a second fit starts at t = 2.3 tau, where the count reaches the top of the direct method's fitted range (Tw / 10). Both starts are multiples of the direct method's tau. A start that follows the fit's own tau runs away where the curve bends above its line, because a lower tau admits more of the bend, which lowers tau again. On sky130_fd_sc_hd__dfxtp_1, data rising, at the full spacing it settled at 33.1 ps against the direct method's 69.2 ps. On settling times computed from a known tau and Tw on the exact lattice, without simulation, both fits return tau and Tw within 1e-7 (tests/test_sweep.py, within the 1 % bound for three positions of s0).

The sweep's figures are compared with the direct method's in reports/sweep.md. Differences are findings, not gates.

## Tables

| Liberty content | Source |
|---|---|
| Units, thresholds, slew derate, nominal and operating conditions | the kit's shipped header, read with liberty-parser |
| Function and ff or latch group | cells/CELL.toml |
| Area | the kit's LEF |
| Input pin capacitance | charge drawn by a ramp into the pin, over the swing, rise and fall |
| CLK-to-Q (GATE-to-Q) delay and transition, rise and fall | own runs on the kit's index for that arc, with points added where a simulated cell centre misses bilinear interpolation by 5 % or 2 ps |
| D-to-Q delay and transition of a latch | own runs on the kit's index for that arc, refined the same way |
| Setup and hold, rise and fall | own runs on an index of clock and data slews that starts at 10, 500 and 1500 ps and gains points where a searched interval centre misses bilinear interpolation by 5 % or 2 ps |
| Metastability attributes | the direct method, as cell-level user attributes declared with define() |

The setup or hold time of a flip-flop is the least data offset at which the cell stores the new level with clock-to-Q at most 10 % over its normal value, the clock-to-Q of a run whose data leads by more. A setup run's data ramp then ends 1 ns before the clock ramp starts, and a hold run's leads by 1 ns plus two data ramps and a clock ramp, so that its data pulse can still end a whole ramp before the clock edge on the slowest data ramp.

| Attribute (per edge, _rise or _fall) | Meaning | Unit |
|---|---|---|
| metastability_tau | tau, read at the band | time_unit |
| metastability_tw | Tw, one-sided, on the late side, read at the band | time_unit |
| metastability_balance | s0, data before the decision edge | time_unit |
| metastability_td | td at the band, the delay that Tw is referenced to | time_unit |
| metastability_td_50 | td at 50 % | time_unit |
| metastability_tau_50, metastability_tw_50 | tau and Tw of the capture side's runs read at 50 %, for comparison | time_unit |
| metastability_band_offset | c | time_unit |
| metastability_side | +1 where the late side is the capture side, -1 otherwise | none |
| metastability_window | the window after the decision edge | time_unit |
| metastability_fit_low, metastability_fit_high | the fitted range of dt | time_unit |
| metastability_clock_slew, metastability_data_slew | the ramps of the measurement point (50 ps), once per cell | time_unit |
| metastability_load | the load on each output at the measurement point (5 fF), once per cell | capacitive_load_unit |

Times are written in the kit's time unit with twelve significant digits, so s0 keeps 1e-20 s. The _rise attributes belong to data rising, that is Q rising on a non-inverting output.

### Constraint searches and refinement

Each entry is searched in one ngspice control loop. The loop runs the normal delay, then both ends of a first bracket. Where the ends agree, it moves the bracket past the end that agrees with the other and doubles it, up to eight times and never beyond the whole range of the search (for setup, from the data 301 ps and two half ramps after the clock edge to the normal run's lead). It then bisects until the bracket is 0.1 ps wide and takes its midpoint. The four corners of a new table search the whole range. Every other entry starts from a bracket half the bound wide on each side, centred on the value the table's known nodes predict, to which a node added by refinement adds what the neighbouring interval centres missed by.

A table is refined in rounds. Every interval centre is screened with a bracket that spans exactly the values the bound accepts around the table's own interpolation (5 % of the searched value, or 2 ps), and a screen whose first bracket holds stops after its two ends, because the centre then lies within the bound. A centre that misses is searched to 0.1 ps, and its axis gains the interval's midpoint by the delay tables' rule. A table of several side states (the scan inputs, the four pulse-width states) searches its centres in full, because its entry is the largest state. A table that still misses after five rounds leaves its cell out of lib/.

| Bench | Setting |
|---|---|
| setting cycle that stores the old level | clock at 50 ps slew, whatever the table's clock slew |
| window after the decision edge | a clock ramp, half a data ramp and 1.5 ns |
| maximum step and tolerances | those of the tables (just under 5 ps, reltol 1e-4) |

### Latches

A latch's arcs follow the kits' own libraries.

| Group | pin, related_pin | timing_type, timing_sense | Bench |
|---|---|---|---|
| GATE-to-Q | Q, GATE | rising_edge, non_unate | The gate opens, closes, the data moves while it is closed (1 ns plus the ramps ahead), and the gate opens again. The delay runs from GATE's 50 % point. |
| D-to-Q | Q, D | combinational, positive_unate | The gate opens and stays open, and the data moves 1 ns plus the ramps later. The delay runs from D's 50 % point, indexed by D's slew and the load. |
| setup | D, GATE | setup_falling | The data arrives s before the gate closes. The least s at which the output stores the new level with its D-to-Q delay at most 10 % over its value in a run whose data ramp ends 1 ns before the gate ramp starts, as for a flip-flop. |
| hold | D, GATE | hold_falling | The data arrives 1 ns plus two data ramps and a gate ramp ahead, as in a flip-flop's hold run, and moves back h after the gate closes. A lead of 1 ns alone would leave a slow data ramp no failing offset to find. The least h at which the output stores the level and stays beyond the band edge (within 10 % of its rail) from the closing edge on. |

The push-out of a latch is measured on its D-to-Q delay, because its output follows the data before the gate closes. Its hold is judged by the band edge instead, because a data edge after the close only makes a glitch, which would move the last crossing only once it passes 50 %. Like s0, the setup holds for data that has stood at its old level since the start of the bench, and on sky130_fd_sc_hd__dlxtp_1 it is lower after a recent data change.

### The scan flip-flop

sg13g2_sdfbbp_1 stores (SCE & SCD) | (!SCE & D). Setup and hold are searched on each input with the other inputs held so that it steers the stored bit, and SCE, a select, in two states. Where a pin is searched in two states, each entry is the larger of the two.

| Constrained pin | Other inputs | Stored bit |
|---|---|---|
| D | SCE low, SCD low | D |
| SCD | SCE high, D low | SCD |
| SCE | D low, SCD high | SCE |
| SCE | D high, SCD low | !SCE |

The sense of each search is evaluated from the Liberty next_state at the bench's levels, and a pin that does not steer the stored bit there is refused. SET_B and RESET_B stay high in every one of these benches.

### Loads on the outputs

Every bench loads each output of the cell alike, as the sign-off's benches do. On sg13g2_dfrbp_1 this puts the same capacitor on Q and Q_N.

| Result | Load on each output (Q, and Q_N where the cell has it) | Clock and data ramps |
|---|---|---|
| CLK-to-Q (GATE-to-Q) delay and transition tables | the table's load index | clock by the slew index, data 50 ps |
| D-to-Q tables of a latch | the table's load index | data by the slew index, gate 50 ps |
| clear and preset tables | the table's load index | the pin by the slew index, clock and data 50 ps |
| setup, hold, recovery, removal, pulse width | 5 fF | by the constraint index, the other input 50 ps |
| input pin capacitance | 5 fF | the measured pin 50 ps |
| metastability attributes | 5 fF | clock and data 50 ps |

The load matters. A second simulation of sg13g2_dfrbp_1 with Q_N left open gave td 4.2 ps higher and Tw 1.1 ps wider on the rising edge, and Q 2.6 ps to 7.9 ps slower than the table across its index. Each written library repeats its load and ramps in a comment beside the metastability attributes.

### Clear and preset pins

sky130_fd_sc_hd__dfrtp_4 and sg13g2_dfrbp_1 have an active-low clear, RESET_B. sg13g2_sdfbbp_1 has RESET_B and an active-low preset, SET_B. Each such pin gets its arcs on every output, recovery and removal against CLK, and its minimum pulse width. A Liberty clear arc sets its output low and a preset arc sets it high, so the arc type follows the output, as in the kits' own libraries.

| Group | pin, related_pin | timing_type, timing_sense | Tables | Index |
|---|---|---|---|---|
| RESET_B to Q | Q, RESET_B | clear, positive_unate | cell_fall, fall_transition | the kit's index for the arc, with points added where a cell centre misses |
| RESET_B to Q_N | Q_N, RESET_B | preset, negative_unate | cell_rise, rise_transition | the same index |
| SET_B to Q | Q, SET_B | preset, negative_unate | cell_rise, rise_transition | the same index |
| SET_B to Q_N | Q_N, SET_B | clear, positive_unate | cell_fall, fall_transition | the same index |
| recovery | RESET_B or SET_B, CLK | recovery_rising | rise_constraint | CLK slew by the pin's slew, from 10, 500 and 1500 ps, refined |
| removal | RESET_B or SET_B, CLK | removal_rising | rise_constraint | the same, refined on its own |
| pulse width | RESET_B or SET_B, itself | min_pulse_width | fall_constraint | the pin's slew, from 10, 500 and 1500 ps, refined |

| Bench | Sequence | Result |
|---|---|---|
| clear or preset arc | One clock edge stores the bit the pin does not force (a one for a clear, a zero for a preset). CLK and D then move to one of four side states (each 0 or 1), and the pin is asserted. | The delay runs from the pin's 50 % point to the output's last 50 % crossing. Each entry is the largest delay and the largest transition over the four side states. |
| recovery | The pin is asserted from the start, D holds the other bit, and the pin is released s ahead of the one rising CLK edge. | The least s at which the edge stores the other bit with clock-to-Q at most 10 % over its value for a release 1 ns ahead of both ramps. |
| removal | The same bench, with the pin released r after the CLK edge. | The least r at which neither output leaves its rail by more than 10 % of the supply, so that the edge is ignored. |
| pulse width | As the arc bench up to the side state, then a pulse on the pin whose 50 % points lie w apart. | The least w after which Q takes the forced level within 10 % of its delay for a pulse 1 ns longer than its ramp. Each entry is the largest w over the four side states. |

The other asynchronous pin and the scan inputs stay at their held levels in every one of these benches. With both SET_B and RESET_B low, sg13g2_sdfbbp_1 holds Q high and Q_N low whatever CLK and D do, so its ff group writes clear_preset_var1 H and clear_preset_var2 L. The kit's library also has non-sequential checks between SET_B and RESET_B, which are not written.

A pulse shorter than its ramps becomes a triangle whose sides are the two ramps. Its apex is cut 0.1 ps short on each side to keep the source's time points apart. Recovery, removal and pulse width are searched and refined like setup and hold.

## Results

These figures come from `make` on a clone of commit fe39a38 on 2026-12-20, whose steps are `asyncsettle characterise` of the six cells into build/lib and `asyncsettle check build/lib/*/*.lib --convergence sky130_fd_sc_hd__dfxtp_1:rise,sky130_fd_sc_hd__dlxtp_1:rise,sg13g2_dfrbp_1:fall,sg13g2_dlhq_1:fall --publish lib --report reports/metastability.csv`. Its cache held the tables of an earlier make of 603a9de that was stopped, and only the direct method changed between the two commits. reports/metastability.csv carries every figure with the check figures, the two unpublished cells included. Every run is read at the band.

| Cell | Edge | td (ps) | s0 (ps) | tau (ps) | Tw (ps) | Late side | Fitted dt (s) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | rise | 385.56 | 43.476 | 69.18 | 5.795 | +1 | 1e-15 to 5.6e-13 |
| sky130_fd_sc_hd__dfxtp_1 | fall | 351.33 | 101.146 | 63.09 | 10.500 | +1 | 1e-15 to 5.6e-13 |
| sky130_fd_sc_hd__dfrtp_4 | rise | 444.36 | 48.384 | 74.25 | 7.414 | +1 | 1e-15 to 5.6e-13 |
| sky130_fd_sc_hd__dfrtp_4 | fall | 539.08 | 98.902 | 72.34 | 14.385 | +1 | 1e-15 to 1e-12 |
| sky130_fd_sc_hd__dlxtp_1 | rise | 228.63 | 194.398 | 56.90 | 21.497 | +1 | 1e-15 to 1.8e-12 |
| sky130_fd_sc_hd__dlxtp_1 | fall | 250.74 | 27.655 | 60.79 | 12.003 | +1 | 1e-15 to 1e-12 |
| sg13g2_dfrbp_1 | rise | 209.99 | 114.516 | 75.91 | 19.360 | +1 | 1e-15 to 1e-12 |
| sg13g2_dfrbp_1 | fall | 202.24 | 118.787 | 70.54 | 23.998 | +1 | 1e-15 to 1.8e-12 |
| sg13g2_dlhq_1 | rise | 131.95 | 98.668 | 65.62 | 1.868 | -1 | 1e-15 to 1.8e-13 |
| sg13g2_dlhq_1 | fall | 169.42 | 31.383 | 57.62 | 5.729 | +1 | 1e-15 to 3.2e-13 |
| sg13g2_sdfbbp_1 | rise | 335.12 | 130.211 | 65.07 | 29.271 | +1 | 1e-15 to 1.8e-12 |
| sg13g2_sdfbbp_1 | fall | 284.97 | 139.852 | 56.67 | 68.277 | +1 | 1e-15 to 5.6e-12 |

The capture side's runs read at 50 %, with the band offsets c and c':

| Cell | Edge | td at 50 % (ps) | tau at 50 % (ps) | Tw at 50 % (ps) | c (ps) | c' (ps) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | rise | 322.81 | 69.16 | 5.793 | 62.89 | 62.75 |
| sky130_fd_sc_hd__dfxtp_1 | fall | 324.73 | 62.80 | 10.599 | 27.66 | 26.60 |
| sky130_fd_sc_hd__dfrtp_4 | rise | 404.48 | 74.21 | 7.410 | 40.17 | 39.88 |
| sky130_fd_sc_hd__dfrtp_4 | fall | 499.24 | 72.33 | 14.374 | 39.94 | 39.85 |
| sky130_fd_sc_hd__dlxtp_1 | rise | 166.10 | 50.71 | 26.934 | 86.53 | 62.53 |
| sky130_fd_sc_hd__dlxtp_1 | fall | 224.41 | 60.00 | 10.944 | 36.85 | 26.34 |
| sg13g2_dfrbp_1 | rise | 182.83 | 75.67 | 19.294 | 29.08 | 27.16 |
| sg13g2_dfrbp_1 | fall | 182.44 | 68.82 | 25.678 | 24.89 | 19.80 |
| sg13g2_dlhq_1 | rise | 104.59 | 34.71 | 27.305 | 101.18 | 27.36 |
| sg13g2_dlhq_1 | fall | 148.78 | 56.31 | 4.733 | 39.40 | 20.64 |
| sg13g2_sdfbbp_1 | rise | 307.98 | 65.07 | 29.271 | 27.14 | 27.14 |
| sg13g2_sdfbbp_1 | fall | 265.03 | 56.66 | 68.298 | 19.96 | 19.94 |

| Own check (bound) | Worst edge |
|---|---|
| unseen points, worst error over its bound (1) | 0.747, sg13g2_dlhq_1 rising |
| Tw refitted from the unseen points (1 ps) | 1.50 ps, sg13g2_sdfbbp_1 falling, a miss; 0.433 ps on every other edge or less |
| tau against the hand calculation (5 %) | 1.81 %, sg13g2_dlhq_1 falling |
| balance point at s0 + 1 ps and s0 - 1 ps | captures and does not on every edge |

| Tight rerun (0.2 ps step) | s0 change (bound 0.1 ps) | tau change (bound 2 %) | Tw change (no bound) |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 rising | 0.007 ps | 0.18 % | -1.1 % |
| sky130_fd_sc_hd__dlxtp_1 rising | 0.033 ps | 0.05 % | -0.08 % |
| sg13g2_dfrbp_1 falling | 0.005 ps | 0.005 % | -0.05 % |
| sg13g2_dlhq_1 falling | 0.021 ps | 2.03 %, a miss | +9.4 % |

Four cells pass every check and are published in lib/. Two miss and stay out, each with its row in signoff/pending. On sg13g2_dlhq_1, data falling, the readings scatter below about 2.4e-15 s even at reltol 1e-6 (the local slope runs 39 ps, 64 ps, 27 ps and 66 ps over the first four grid intervals), so tau at the production step sits 2.03 % above the rerun's. On sg13g2_sdfbbp_1, data falling, Tw is 68.3 ps and the fitted range runs to 5.6e-12 s, where the log line bends (its local slope falls from 57.8 ps near 1e-13 s to 51.7 ps at the top of the range), so Tw refitted from the odd grid points comes out 1.50 ps above the fit of the even ones.

The cells behave unlike the plan's model in four ways.

1. Both latches drift through 50 % while still undecided, data rising. On sky130_fd_sc_hd__dlxtp_1 tau reads 50.71 ps at 50 % and 56.90 ps at the band, with c 24 ps above c'. On sg13g2_dlhq_1 c exceeds c' by 74 ps.
2. On sg13g2_dlhq_1, data rising, the late side is the one that does not capture, and the two sides resolve with different slopes. The late side gives tau 65.62 ps and Tw 1.868 ps, and the capture side fitted alone gives tau 52.86 ps and Tw 8.901 ps (printed by `asyncsettle characterise` and kept in build/fits).
3. The scan flip-flop does not resolve like sg13g2_dfrbp_1. Its tau is 14 % lower data rising and 20 % lower data falling, and its Tw 1.5 and 2.8 times larger.
4. The log region of sg13g2_dlhq_1 is short. Its Tw is 1.9 ps and 5.7 ps, so the fitted range ends at 1.8e-13 s and 3.2e-13 s, and the scatter at its low end weighs on the fit.

sky130_fd_sc_hd__dfrtp_4 resolves more slowly than dfxtp_1 (tau 7 % and 15 % higher), with a wider window, and the late side of every flip-flop edge is its capture side. Against the libraries made at a 5 ps step and reltol 1e-4 (commit 0b5b925), the two flip-flops committed before moved by at most 0.21 ps in s0, 0.2 % in tau and 1.9 % in Tw.

The clear and preset pins at the fastest slews (10 ps for constraints, 18.6 ps and 1 fF or the kit's smallest index for arcs). The figures of dfrtp_4 and dfrbp_1 come from the libraries of the constraint run below, and those of sdfbbp_1 from the run at fe39a38:

| Figure | sky130_fd_sc_hd__dfrtp_4 | sg13g2_dfrbp_1 | sg13g2_sdfbbp_1 (not published) |
|---|---|---|---|
| RESET_B falling to Q falling | 275.7 ps | 239.4 ps | 184.5 ps |
| RESET_B falling to Q_N rising | none | 208.1 ps | 149.2 ps |
| SET_B falling to Q rising | none | none | 110.6 ps |
| SET_B falling to Q_N falling | none | none | 77.6 ps |
| RESET_B recovery, removal | -209.1 ps, 275.5 ps | 170.9 ps, -116.2 ps | 68.8 ps, -31.4 ps |
| SET_B recovery, removal | none | none | 28.1 ps, 40.8 ps |
| pulse width of RESET_B low (10, 500, 1500 ps slew) | 336.9, 762.8, 1432.5 ps | 114.8, 453.4, 741.4 ps | 145.9, 342.1, 538.8 ps |
| pulse width of SET_B low | none | none | 87.7, 334.4, 512.4 ps |

On sky130_fd_sc_hd__dfrtp_4 a release of RESET_B up to 209 ps after the clock edge still lets the edge store the one within the push-out, and the release must come 275 ps after the edge for the edge to be ignored.

| Sign-off figure (`.ci/run` on a clean clone of 925402f, 2026-12-21) | sky130hd | sg13g2 |
|---|---|---|
| verdict | SIGNOFF PASS | SIGNOFF OPEN, on the two cells left out |
| median error of delays and slews against the kit's tables (bound 10 %) | 5.1 % | 1.7 % |
| median error of constraints against the kit's tables (not judged) | 13.3 % | 27.5 % |
| items of the arcs check, all passed | 58 | 34 |

The constraint figures differ from the kits' because the definitions differ. With the refined tables their median moved from 10.8 % and 22.0 % (286ec6e) to the figures above. This project takes the 10 % push-out of clock-to-Q (a latch's D-to-Q, or for removal and a latch's hold a 10 % excursion from the rail), and the sign-off checks that the cell works at each setup, hold, recovery, removal and pulse width and is disturbed 30 % short of it. Before they were left out, sg13g2_dlhq_1 and sg13g2_sdfbbp_1 passed the sign-off's logic, liberty, arcs and reference checks in a run of this change with their libraries in place, and the sg13g2 arcs check then held 112 items.

### Constraint tables

These tables come from `asyncsettle characterise` of the four published cells at commit 44742b2 on 2026-12-21, with the direct method and the delay tables taken from the cache, and from `asyncsettle check build/lib/*/*.lib` with the convergence reruns of `make`, `--constraints` naming the four cells, `--publish lib` and `--constraint-report reports/constraints.csv`. The characterisation took 1922 s on eight cores and 14,970 CPU seconds, nearly all of it in the constraint searches. sg13g2_dlhq_1 and sg13g2_sdfbbp_1 were not characterised again, so their libraries in build/lib keep their 3 by 3 constraint tables and were not searched off the grid. They stay out of lib/ on their metastability misses.

| Cell | Table | Index | Rounds to hold | Worst share off the grid |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | D/CLK/hold_rising/fall_constraint | 7 by 7 | 3 | 0.42 |
| sg13g2_dfrbp_1 | D/CLK/hold_rising/rise_constraint | 10 by 11 | 4 | 0.36 |
| sg13g2_dfrbp_1 | D/CLK/setup_rising/fall_constraint | 8 by 7 | 4 | 0.13 |
| sg13g2_dfrbp_1 | D/CLK/setup_rising/rise_constraint | 6 by 6 | 3 | 0.55 |
| sg13g2_dfrbp_1 | RESET_B/CLK/recovery_rising/rise_constraint | 5 by 5 | 2 | 0.57 |
| sg13g2_dfrbp_1 | RESET_B/CLK/removal_rising/rise_constraint | 6 by 5 | 3 | 0.46 |
| sg13g2_dfrbp_1 | RESET_B/RESET_B/min_pulse_width/fall_constraint | 4 | 1 | 0.63 |
| sky130_fd_sc_hd__dfrtp_4 | D/CLK/hold_rising/fall_constraint | 8 by 9 | 4 | 0.61 |
| sky130_fd_sc_hd__dfrtp_4 | D/CLK/hold_rising/rise_constraint | 6 by 7 | 2 | 0.14 |
| sky130_fd_sc_hd__dfrtp_4 | D/CLK/setup_rising/fall_constraint | 8 by 9 | 5 | 0.64 |
| sky130_fd_sc_hd__dfrtp_4 | D/CLK/setup_rising/rise_constraint | 7 by 7 | 3 | 0.17 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B/CLK/recovery_rising/rise_constraint | 10 by 10 | 4 | 0.30 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B/CLK/removal_rising/rise_constraint | 3 by 3 | 0 | 0.67 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B/RESET_B/min_pulse_width/fall_constraint | 3 | 0 | 0.80 |
| sky130_fd_sc_hd__dfxtp_1 | D/CLK/hold_rising/fall_constraint | 8 by 9 | 4 | 0.59 |
| sky130_fd_sc_hd__dfxtp_1 | D/CLK/hold_rising/rise_constraint | 6 by 6 | 2 | 0.13 |
| sky130_fd_sc_hd__dfxtp_1 | D/CLK/setup_rising/fall_constraint | 8 by 9 | 5 | 0.64 |
| sky130_fd_sc_hd__dfxtp_1 | D/CLK/setup_rising/rise_constraint | 7 by 7 | 3 | 0.11 |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling/fall_constraint | 7 by 7 | 3 | 0.42 |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling/rise_constraint | 8 by 8 | 4 | 0.70 |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling/fall_constraint | 6 by 6 | 2 | 0.23 |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/setup_falling/rise_constraint | 6 by 6 | 2 | 0.73 |

Every table holds at its interval centres and off its grid. Of the 22 tables, 2 kept their starting index (sky130_fd_sc_hd__dfrtp_4's removal and pulse width), 2 needed all five rounds (setup, data falling, of both sky130 flip-flops), and the largest is 10 by 11 (sg13g2_dfrbp_1 hold, data rising). The worst off-grid point lies at 0.80 of its bound (sky130_fd_sc_hd__dfrtp_4 pulse width). The attributes, pin capacitances and delay tables of the four libraries are unchanged to the last digit.

The same check on the library committed before this change failed at once. Searched off the grid, its dfxtp_1 setup table, data rising, gave 22.01 ps at 1200 ps clock slew and 157 ps data slew where ngspice gives 31.48 ps, 4.73 times the bound.

### The sweep against the direct method

These figures come from `make study` at commit 57046ff on 2026-12-20, whose report reports/sweep.md gives every edge. The six cells took 19,457 runs and 40 more at the retry step. The first pass of `make study`, at commit 8119dda with the direct method's results cached, took 6,245 s on eight cores and about 47,000 CPU seconds, and stopped on sky130_fd_sc_hd__dfrtp_4, data rising, at the deck that needed the retry. That edge then ran again with the retry, and the `make study` at 57046ff took every result from the cache and wrote the report. Every position check passed with leads within 1.1e-22 s of their positions, and every jitter position within 4 % of its injected spread. The lattice's s0 lay within 0.23 ps of the direct method's (sg13g2_dfrbp_1, data falling, where the spacing is 0.24 ps), the sweep's td within 0.14 ps of the direct method's, and every far cycle within 0.117 tau of its reference.

| Edges | tau from t = tau against the direct method | tau from t = 2.3 tau |
|---|---|---|
| sky130_fd_sc_hd__dlxtp_1, both, and sg13g2_dlhq_1 rising | -3.3 % to +3.3 % | -1.9 % to +0.7 % |
| sg13g2_dlhq_1 falling | -11.9 % | -6.8 % |
| the four flip-flops, eight edges | -9.8 % to -43.6 % | -1.8 % to -16.1 % |

On the latches the histogram agrees with the direct method from either start, and Tw within 9.2 % (sg13g2_dlhq_1 rising against its capture side). On the flip-flops the survival count bends, and its slope steepens toward the deepest cycles, where it follows the direct method's line in the plots. From t = tau the fit takes in the bend, reads tau 10 % to 44 % low and Tw up to 6.8 times high, and on three edges its lattice phase runs to its bound with residuals up to 51 ps (sky130_fd_sc_hd__dfxtp_1, data rising). From t = 2.3 tau the fit starts at the top of the direct method's range, and it still reads tau up to 16 % low, because at a spacing of Tw / 100 the latest cycles lie about Tw / 100 past s0 (t near 4.6 tau), while the direct method fits down to 1e-15 s. The local slope of a flip-flop's curve therefore grows with depth over the whole range the histogram reaches, which is the bend that the fit up to Tw / 10 was suspected of in the design review. The sweep's figures are the ones from t = tau, as the plan sets them, and they are findings, not gates.

## Using it

| Command | Result |
|---|---|
| `make` | extracts the netlists, characterises the six cells side by side into build/lib, checks them, copies those that pass into lib/ and writes reports/metastability.csv and reports/constraints.csv, then runs `make paths` |
| `build/venv/bin/python scripts/benchmark.py [CELL ...]` | characterises the cells afresh into build/benchmark/lib and writes build/benchmark/benchmark.md, the transients and CPU seconds of each step |
| `make test` | builds the Python environment, extracts the netlists where they are missing, and runs the tests |
| `asyncsettle cells` | lists the described cells with their kit and corners |
| `asyncsettle characterise CELL ...` | characterises cells into build/lib/KIT/CELL__CORNER.lib (`--out DIR` for another folder) |
| `asyncsettle characterise CELL ... --attributes-only` | runs the direct method again for every named cell and takes its tables and capacitances from its library in lib/ |
| `asyncsettle check LIB ...` | plays the written models back in ngspice and writes build/reports/metastability.csv (`--report CSV` for another file, `--convergence CELL:EDGE,...` for the tight reruns) |
| `asyncsettle check LIB ... --publish lib` | also copies each library that passed into lib/KIT |
| `asyncsettle check LIB ... --constraints CELL[:TABLE],...` | searches only the named constraint tables off their grids (`all` by default, `none` for no table), and writes build/reports/constraints.csv (`--constraint-report CSV`) |
| `make paths` | maps, times and plays back a two-cell design with every library in lib/ at both points and writes reports/timed_paths.csv |
| `asyncsettle paths LIB ...` | maps, times and plays back a two-cell design with each library and writes build/reports/timed_paths.csv (`--report CSV`) |
| `make study` | runs the sweep's source checks and full histograms of the six cells and writes reports/sweep.md |
| `asyncsettle sweep CELL[:EDGE] ...` | runs the source checks and the histograms of the named cells and data edges, writes build/reports/sweep.md (`--report MD`) and one plot per edge under build/sweep (`--plots DIR`) |
| `asyncsettle sweep CELL ... --spacing F` | sets the lattice spacing Tc / Q to below F Tw instead of Tw / 100 |
| `asyncsettle sweep CELL ... --sources-only` | runs the position and jitter checks only |
| `asyncsettle --version` | prints the version |

The commands run as `build/venv/bin/python -m asyncsettle` or, with build/venv/bin on PATH, as `asyncsettle`. Each option's help gives its default. Every command runs one worker a core (ASYNCSETTLE_WORKERS sets the count) and one ngspice process a deck, and prints its progress on lines led by the seconds since it started. `characterise` runs its cells side by side, one thread each, on one pool of workers, so that the jobs of every cell keep every core busy. A cell whose method fails is reported and written nowhere, the others go on, and the command exits 1. A worker killed by a signal (SIGKILL, the out-of-memory killer) fails only the job it was running, with one line naming the step and the signal, and the jobs lost with it run again on a new pool, up to three times in one command.

Simulation logs are cached under build/cache, so a second `make` with unchanged decks takes its results from the cache and took 5 s on a clone of fe39a38. While two cells miss their checks, `make` ends with status 1 after publishing and timing the four that pass. To force fresh simulations, give `--fresh` to `characterise` or `check`, which reruns every simulation and overwrites its cache entry, or remove build/cache.

| Exit status | Meaning |
|---|---|
| 0 | done, and every checked library passed |
| 1 | a method failure (no switch with data 1 ns ahead, a table whose cell centres still miss after its last round, a constraint search whose widened bracket never holds), a failed ngspice run or killed worker, or a check that missed (a constraint table off its grid included), in any of the cells given, for `sweep` any position, jitter, s0 or far-cycle miss, and for `paths` any library that fails to map or time, or misses the timed-path limit |
| 2 | a bad input (an unknown cell, corner or kit, a PDK_ROOT without the kit, a missing library for `--attributes-only`, a `--constraints` list with an empty item) or a missing tool (ngspice, Yosys or OpenSTA for `paths`, or `signoff` where a netlist must be extracted) |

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
| Convergence | the edges given with `--convergence`, rerun at the direct method's tight tolerances: s0 within 0.1 ps and tau within 2 % |

These bounds are those of spec/limits.toml. The rerun also reports Tw, which has no bound. `asyncsettle check` reruns sky130_fd_sc_hd__dlxtp_1, data rising, by default, and `make` reruns four edges: dfxtp_1 rising, dlxtp_1 rising, sg13g2_dfrbp_1 falling and sg13g2_dlhq_1 falling. The check plays back every edge on its own worker, and searches the constraint tables on the same pool of workers while the tight reruns, which start first, run.

The check also searches each constraint table of a library again, off its grid, with the searches of the characterisation. On every axis it takes two points, 157 ps (30 % into the first interval of the starting index, 10 ps to 500 ps) and 70 % into the last interval of the written index, so a two-axis table gets four points. No refinement round ever searched them, because a round halves intervals and searches their centres. Each point starts from a bracket of exactly the values the bound accepts around the table's value and ends 0.1 ps wide, and it passes where the table lies within max(5 % of the searched value, 2 ps) of it. A table that misses, or that cannot be searched, fails the check and leaves the cell out of lib/, and so does a library that lacks a table its cell needs or holds one it does not. The worst share of the bound per table goes into build/reports/constraints.csv (`--constraint-report CSV`), and `make` writes reports/constraints.csv.

| Column of the constraint report | Meaning |
|---|---|
| table | PIN/RELATED_PIN/TIMING_TYPE/TABLE, for example D/CLK/setup_rising/rise_constraint |
| index_1_points, index_2_points | the sizes of the written index |
| points_checked | the points searched off the grid |
| worst_index_1_ps, worst_index_2_ps | where the worst point lies |
| table_ps, searched_ps | the table's value there and the searched one |
| worst_share | abs(table - searched) / max(5 % of searched, 2 ps), at most 1 to pass |

`--constraints` chooses the tables: all (the default), none, or a comma-separated list of cells and CELL:TABLE names. CI checks this fixed list on two cores:

| Cell | Tables checked in CI |
|---|---|
| sky130_fd_sc_hd__dfxtp_1 | every table |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B/CLK/recovery_rising/rise_constraint |
| sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling/rise_constraint |
| sg13g2_dfrbp_1 | RESET_B/CLK/recovery_rising/rise_constraint |

## Mapping and timed paths

Each written library is used the way a designer uses it. Yosys maps a two-cell design with it, OpenSTA times the path from the first cell's clock to the second cell's data pin, and ngspice plays the same mapped netlist back on the extracted cells. `asyncsettle paths LIB ...` does all three for every library it is given.

| Design | Libraries | Mapping |
|---|---|---|
| synth/sync2.v, two flip-flops on one clock, D from a port | flip-flops | Yosys's dfflibmap, which ties clear and preset inactive |
| synth/latch2.v, two latches, each gate its own port | latches | dfflibmap. The gates are separate ports because a one-cell library has no inverter. |
| synth/sync2.v | sg13g2_sdfbbp_1 | synth/sg13g2_sdfbbp_1_map.v, named in cells/sg13g2_sdfbbp_1.toml |

dfflibmap of Yosys 0.69 stops on the scan flip-flop's next_state with "D flip-flops are not supported". The techmap file is what a designer would write for such a cell. It puts Yosys's D flip-flop onto sg13g2_sdfbbp_1 with SCE and SCD low and SET_B and RESET_B high.

synth/map.tcl runs the mapping, and asyncsettle/mapping.py reads the netlist back and checks it.

| Check of the mapped netlist | Fails when |
|---|---|
| cells | there are not exactly two of the library's cell, or a Yosys internal cell is left |
| path | the first cell's D is not on the data port, or its Q reaches anything but the second cell's D |
| clocks | the flip-flops are not on one clock port, or the latches share a gate port |
| ties | an input other than clock and D is not tied, or the ties leave the stored value other than D or a clear or preset active |

Each library is timed at two points.

| Point | Clock slew | Load on the first cell's output |
|---|---|---|
| measurement | the metastability point of spec/limits.toml, 50 ps between 20 % and 80 % | the second cell's D pin |
| last interval | halfway along the last slew interval of the clock-to-Q table | the D pin and a capacitor, together halfway along the table's last load interval |

The last-interval point lies where the table's grid is sparsest, off the grid in both axes. Its capacitor is given to OpenSTA and ngspice alike, so a library that names a wrong capacitance unit is timed far off there.

sta/paths.tcl reads the Liberty and the mapped netlist, fixes its command units to ns and pF whatever units the library names, and creates a 10 ns clock on the clock or gate ports. It sets the clock transition of the point and a 50 ps data transition, loads the output port with the cell's D pin capacitance and adds the point's capacitor to the first cell's output net. It reports the rising and the falling arrival at the second cell's D. The parser knows every line of that report by its columns. A warning, anything on standard error, an unknown or misplaced line, a missing path or a report cut short fails the library. So does a path launched by another clock edge than the library's clock-to-Q arc.

The playback deck comes from asyncsettle/templates/path.sp. Each instance is the extracted subcircuit of build/extracted/CELL.spice with its nodes in the order of the .subckt line. The supplies and wells are those of the characterisation decks, ties sit on the supply or ground, and unused outputs are left open. The ramps and the levels at which the deck reads its crossings come from the library's own header. A slew S is a straight ramp of S over the span between its slew thresholds, and the clock and output are read at its input and output thresholds. A library whose nominal voltage or temperature differs from its corner's fails, as does one that derates its slews. The clock ports share one clock source. A first active edge stores the old level, then the data port moves while the clock is inactive, and the next active edge launches the measured edge. Each output edge is one transient at the direct method's tolerances. A run whose output was not at its old level before the edge, or not at its new level at the end, fails.

OpenSTA's arrival must lie within 10 % of the simulated one for each point and edge. This is an accuracy gate. It fails `asyncsettle paths` and CI when missed and never stands in signoff/pending. A library that Yosys cannot map fails with Yosys's own message. It is reported as open only while signoff/pending holds the row asyncsettle:yosys:CELL, and a library that maps while such a row stands fails, so that the row is dropped.

These figures come from `make paths` at commit da46812 on 2026-12-20, which wrote reports/timed_paths.csv. Each cell is a pair of OpenSTA's arrival and ngspice's, in ps.

| Library | Design | Measurement, rise | Measurement, fall | Last interval, rise | Last interval, fall |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | sync2 | 297.93, 295.00 | 309.44, 307.89 | 1284.37, 1290.48 | 838.46, 845.27 |
| sky130_fd_sc_hd__dfrtp_4 | sync2 | 392.74, 391.40 | 487.57, 486.37 | 1265.71, 1273.11 | 1047.74, 1059.46 |
| sky130_fd_sc_hd__dlxtp_1 | latch2 | 311.09, 307.70 | 282.71, 279.96 | 1246.86, 1252.04 | 767.15, 771.80 |
| sg13g2_dfrbp_1 | sync2 | 174.71, 175.42 | 174.74, 174.60 | 1107.41, 1119.72 | 959.94, 967.23 |

Every error lies between -1.11 % and +1.10 %. At the measurement point OpenSTA is the later of the two on the sky130 cells, and in the last interval ngspice is the later on every cell.

OpenSTA's arrival is the library's clock-to-Q table read at the point's slew and the D pin's rise or fall capacitance plus the capacitor, which tests/test_mapping.py checks by hand within 0.02 ps at both points. The playback loads the first cell with a real D pin, where the tables were measured into a capacitor of that size. The same test runs the table bench of dfxtp_1 and dlxtp_1 into such a capacitor at the playback's tolerances, and on every edge it is 1.8 ps to 3.4 ps slower than the playback.

The two cells left out of lib/ are not timed in CI or by `make paths`. The tests map a copy of sg13g2_sdfbbp_1's function from tests/cases through the techmap and check the ties and the playback deck. Their written libraries, from `asyncsettle characterise` at commit e8d8277, were also timed once with `asyncsettle paths build/lib/sg13g2/sg13g2_dlhq_1__typ.lib build/lib/sg13g2/sg13g2_sdfbbp_1__typ.lib` at commit 46840c9 on 2026-12-20. Both mapped, sg13g2_sdfbbp_1 through the techmap, and both passed.

| Library | Design | Measurement, rise | Measurement, fall | Last interval, rise | Last interval, fall |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | latch2 | 177.29, 176.04 | 189.16, 188.32 | 1090.80, 1094.84 | 948.98, 952.59 |
| sg13g2_sdfbbp_1 | sync2 | 300.79, 301.48 | 257.39, 257.34 | 1235.38, 1245.82 | 1079.23, 1086.71 |

## Sign-off

`signoff run signoff/sky130hd.toml` and `signoff run signoff/sg13g2.toml` judge the committed libraries: OpenSTA and Yosys read them, the functions match the transistors, each table agrees with fresh ngspice runs, and the median against the kit's own tables is within 10 %. The [[rebuilt]] entries compare each committed library with the one CI rebuilds into build/lib. Only SIGNOFF PASS is signed off. What is not built yet stands in signoff/pending.

| Fault (tests/faults) | Caught by |
|---|---|
| log10_fit.patch, the fit takes log10 of dt | rebuilt, on tau and Tw of sky130_fd_sc_hd__dfxtp_1 |
| long_master_latch.patch, X10 of the dfxtp_1 master latch at twice its length in the netlist preparation | rebuilt, on s0, tau and Tw of sky130_fd_sc_hd__dfxtp_1 |
| rational_drift.patch, the sweep's data source runs at Tc (Q + P + 0.001) / Q | the sweep's position check, through `asyncsettle sweep sky130_fd_sc_hd__dfxtp_1 --sources-only`, which then exits 1 |
| sta_slew_unit.patch, the clock transition reaches OpenSTA in picoseconds where its commands take nanoseconds | the timed-path comparison, through `asyncsettle paths` on sky130_fd_sc_hd__dfxtp_1, which then exits 1 |
| slow_rise_table.patch, every cell_rise value of the committed dfxtp_1 library 12 % high | the same comparison, missed by 13.1 % at the measurement point and 11.5 % in the last interval |

## Notes

Tw is one-sided, as fitted. It counts only the data edges on the late side of s0, following the convention of the Kinniment slides titled Results (the second set). Data arriving on the other side also leaves the master undecided for a while. Where that side's output leaves the band and returns after td, it has an early window of its own (see Reading the resolution time). None of the flip-flops has one. sky130_fd_sc_hd__dlxtp_1, data rising, and both edges of sg13g2_dlhq_1 do, and `asyncsettle characterise` prints them. They are written to the Liberty files with the MTBF tool, which must pair each with its own tau where the two sides differ (sg13g2_dlhq_1, data rising).

The latch tables are measured on a bench whose gate is closed at the start and opened as its last edge. On sky130_fd_sc_hd__dlxtp_1 the transparent delay of that bench is 1 ps to 2 ps shorter than that of the method's bench, whose gate is open at the start, and drifts by 0.9 ps between 0.3 ns and 4 ns after the opening. This is far inside the tables' 5 % bound and is left as it is.

## Benchmark

`build/venv/bin/python scripts/benchmark.py` characterises the cells afresh (`--fresh`) into build/benchmark/lib, with every ngspice run recorded, and writes build/benchmark/benchmark.md. It counts a deck's transients from ngspice's own lines and takes the CPU seconds of each ngspice child in its worker. These figures come from a clean clone of commit fe39a38 on 2026-12-20, run with `taskset -c 4-7`, so on four cores. The six cells took 4962 s of wall time and 19630 CPU seconds, so the shared pool kept the four cores 99 % busy.

| Cell | Normal delay | Balance point | Grid | Tables | Constraints | Pin capacitance | Clear and preset arcs | Total CPU seconds |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | 2.8 | 75.8 | 133.8 | 91.0 | 371.2 | 1.0 | none | 675.6 |
| sky130_fd_sc_hd__dfrtp_4 | 4.3 | 112.3 | 227.4 | 140.7 | 564.4 | 2.2 | 571.5 | 1622.9 |
| sky130_fd_sc_hd__dlxtp_1 | 2.3 | 47.1 | 112.6 | 153.4 | 215.4 | 1.0 | none | 531.8 |
| sg13g2_dfrbp_1 | 8.3 | 159.9 | 321.0 | 1229.8 | 1056.2 | 3.0 | 1062.3 | 3840.6 |
| sg13g2_dlhq_1 | 4.8 | 79.7 | 146.3 | 356.5 | 609.8 | 1.4 | none | 1198.4 |
| sg13g2_sdfbbp_1 | 10.3 | 263.9 | 530.3 | 1080.2 | 5647.8 | 6.8 | 4221.4 | 11760.7 |

| Transients | dfxtp_1 | dfrtp_4 | dlxtp_1 | dfrbp_1 | dlhq_1 | sdfbbp_1 |
|---|---|---|---|---|---|---|
| normal delay (both edges) | 2 | 2 | 2 | 2 | 2 | 2 |
| balance point and grid, each output edge | 101 | 101 | 101 | 101 | 101 | 101 |
| tables (D-to-Q included) | 170 | 170 | 340 | 588 | 340 | 366 |
| constraints | 684 | 684 | 684 | 684 | 684 | 2736 |
| clear and preset arcs | none | 910 | none | 910 | none | 2656 |
| all | 1060 | 1971 | 1230 | 2389 | 1230 | 5968 |

The figure to watch is the transients per output edge for tau and Tw. It is 101 on every edge (33 for the balance point and 68 for the grid, as the plan counts them), with no edge whose window had to be lengthened, and one normal-delay run for each data edge. The direct method takes 11 % of the CPU time of the six cells (2243 s). The constraints take 43 %, and sdfbbp_1's 144 searches on D, SCD and SCE alone take 29 %.

With the constraint tables refined, `scripts/benchmark.py sky130_fd_sc_hd__dfxtp_1` on a clone of commit 44742b2 on 2026-12-21 (`taskset -c 2-7`, six cores) took 636 s of wall time and 2391 CPU seconds, and wrote a library identical to the committed one but for its generator line. The direct method, tables and pin capacitance ran as before.

| Constraint searches of sky130_fd_sc_hd__dfxtp_1 | fe39a38, 3 by 3, full bisection | 44742b2, refined |
|---|---|---|
| entries searched (grid nodes and interval centres) | 36 | 471 |
| transients | 684 | 3546 |
| transients per entry, the normal run included | 19 | 7.5 |
| CPU seconds | 371.2 | 1900.1 |

## CI time

CI runs `bash .ci/run` on a fresh clone. It rebuilds sky130_fd_sc_hd__dfxtp_1 completely, its constraint tables refined, and the metastability attributes of sky130_fd_sc_hd__dlxtp_1 and sg13g2_dfrbp_1 (tables from lib/). It plays back every committed library with the tight rerun of dlxtp_1, data rising, and searches the fixed list of constraint tables off their grids (see Own checks). It then maps, times and plays back the two-cell design of every committed library, runs the sweep's sample, the tests and both sign-offs, whose two fault builds on dfxtp_1 take their tables from lib/. These times were measured with `taskset -c 0,1 bash .ci/run` on a clean clone of commit b6eb199 on 2026-12-21, with an empty HOME and an empty cache, on two cores while the other six were idle. The estimates are the plan's, and its total also counts parts that are not built yet (MTBF, CharLib and supply-sweep samples).

| Step | Measured on two idle cores | Plan's estimate |
|---|---|---|
| Python environment and packages | 59 s | 3 min |
| locked files and extraction of the six netlists | 14 s | 1 min |
| sky130_fd_sc_hd__dfxtp_1 complete, constraint tables refined | 1217 s | 3 min |
| metastability attributes of dlxtp_1 and dfrbp_1 | 547 s | 3 min |
| own checks of the four libraries, with the tight rerun and 28 off-grid searches | 425 s | 4 min |
| mapping, timing and playback of the four libraries at two points | 152 s | 5 min, with the MTBF tool and chain bench |
| sweep sample, source checks and one histogram | 141 s | 8 min, with the CharLib and supply samples |
| tests (`make test`, 386 tests) | 331 s | not estimated |
| two sign-off runs, with the five faults | 249 s | 15 min |
| total | 3135 s (52 min) | 44 min against a 60 min limit |

The total misses the plan's target of 40 minutes on two idle cores at this point by 12 minutes, and leaves 8 minutes of the 60 minute limit for the MTBF, CharLib and supply-sweep samples. The refinement of dfxtp_1's four constraint tables takes about 1000 s of its step, 471 searches of 7.5 transients each, because the tables bend along both slews and the 2 ps floor of the bound holds wherever a constraint is below 40 ps, so they end with 6 to 9 points on each axis. The fault builds, which took most of the sign-off step before, now take their tables from lib/. A clean clone of the commit before, 925402f, whose check ran the constraint searches after the edges, took 3128 s, with the own checks at 519 s. The two cells left out of lib/ are not rebuilt or played back in CI until they pass.
