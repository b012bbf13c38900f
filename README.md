# asyncsettle

asyncsettle measures the metastability resolution constant tau and the window Tw of open-kit flip-flops and latches with ngspice, and writes them, together with clock-to-Q (for a latch GATE-to-Q and D-to-Q), setup/hold and clear tables, into one Liberty file per cell that OpenSTA and Yosys read. tau and Tw come from the direct balance-point method: the data-to-clock offset is bisected to the balance point s0, and the clock-to-Q delay, read where the output last leaves the band between 10 % and 90 % of the supply, is fitted on a logarithmic grid of offsets dt = s - s0 as tcq = td + tau ln(Tw / dt). A latch decides at its closing edge (GATE falling). The rational-frequency sweep measures tau and Tw a second way, from the settling-time histogram of a simulated measurement sequence, and reports them against the direct method's.

Every number comes from the project's own ngspice runs on the C-extracted layout netlists of the kits installed on this machine. No table is copied from a shipped library, and a failed run stops its job with deck and log kept.

## Cells

| Cell | Kit | Corner | Kind | Library |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | sky130hd | tt, 1.8 V, 25 C | flip-flop | lib/sky130hd/sky130_fd_sc_hd__dfxtp_1__tt.lib |
| sky130_fd_sc_hd__dfrtp_4 | sky130hd | tt, 1.8 V, 25 C | flip-flop with clear | lib/sky130hd/sky130_fd_sc_hd__dfrtp_4__tt.lib |
| sky130_fd_sc_hd__dlxtp_1 | sky130hd | tt, 1.8 V, 25 C | latch, open while GATE is high | lib/sky130hd/sky130_fd_sc_hd__dlxtp_1__tt.lib |
| sg13g2_dfrbp_1 | ihp-sg13g2 | typ, 1.2 V, 25 C | flip-flop with clear | lib/sg13g2/sg13g2_dfrbp_1__typ.lib |
| sg13g2_dlhq_1 | ihp-sg13g2 | typ, 1.2 V, 25 C | latch, open while GATE is high | none, it missed the convergence check |
| sg13g2_sdfbbp_1 | ihp-sg13g2 | typ, 1.2 V, 25 C | scan flip-flop with set and clear | none, it missed the Tw check |

The cells with a clear or preset pin carry its arcs, recovery, removal and pulse width. Every constraint table is refined until its interval centres agree with bilinear interpolation within 5 % or 2 ps, and the own check searches it again at points off its grid. A cell that misses a check is left out of lib/ and stands in signoff/pending with its measured error, and reports/metastability.csv keeps its figures.

## Two commands

On a fresh machine of this kind (ngspice, OpenSTA, Yosys, Magic, Netgen, the kits in $PDK_ROOT and `signoff` on PATH), run from the repository root:

| Command | What it does |
|---|---|
| `make` | installs the Python environment, extracts the netlists, characterises the six cells side by side on every core into build/lib, checks them, publishes those that pass into lib/ and writes reports/metastability.csv and reports/constraints.csv, then maps, times and plays back a two-cell design with every library in lib/ and writes reports/timed_paths.csv |
| `make test` | installs the Python environment, extracts the netlists and runs `build/venv/bin/python -m pytest -q tests` |

On a clean clone of commit fe39a38, `scripts/benchmark.py` characterised the six cells from an empty cache in 4962 s (83 min) on four cores (`taskset -c 4-7`), that is 19630 CPU seconds, and the check step of the `make` that wrote the committed libraries took 1051 s, most of it in the tight reruns of the two SG13G2 edges. While sg13g2_dlhq_1 and sg13g2_sdfbbp_1 miss their checks, `make` publishes the four cells that pass, times them, and then exits with status 1, naming the two misses and the rows they keep in signoff/pending. Simulation logs are cached under build/cache, so a second `make` with unchanged decks takes its results from the cache and took 5 s. To force fresh simulations, remove build/cache, or give `--fresh` to `asyncsettle characterise` and `asyncsettle check`.

`make paths` alone maps a two-flip-flop or two-latch design with each library in lib/ in Yosys, times the path to the second cell's data pin in OpenSTA, plays the mapped netlist back in ngspice on the extracted cells, and fails when OpenSTA's arrival is more than 10 % from ngspice's.

`make study` runs the rational-frequency sweep, which fits tau and Tw a second way, from the settling-time histogram of a simulated rational-frequency sequence, and writes reports/sweep.md with the sweep's figures against the direct method's.

CI runs `bash .ci/run`, which rebuilds the CI sample, maps, times and plays back every committed library, runs a sample of the sweep, runs `make test` and runs the sign-off. The user guide in doc/user_guide.md gives the method, the outputs, the commands and the measured CI times.

## Sign-off

The project needs the machine's `signoff` command, which judges the written libraries against fresh ngspice runs, OpenSTA and Yosys:

```
signoff run signoff/sky130hd.toml
signoff run signoff/sg13g2.toml
```

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints at the end of every run.

## Packages

The package index served every Python package the project imports: numpy, scipy, spicelib (which launches ngspice), liberty-parser (which reads and writes Liberty), matplotlib (which draws the sweep's histograms) and pytest.
