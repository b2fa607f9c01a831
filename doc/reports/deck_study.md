# Shorter decks

Constraint decks and delay rows were run under the deck settings of the `make release` run on commit f0c75bb and under shorter settings, to find which cuts keep every measure. A cut is taken only where every time measure of a whole table stays within 0.1 ps of its value under the present settings, no crossing appears or disappears, and no probe changes its pass or fail verdict. No candidate met this rule on every kind, so no deck setting was changed.

## Method

The decks were built by the product code (`constraint_deck` through `glean.constrain`, and `delay_deck`) from the discovery files, confirmation records, flat netlists and constraint results of that build, at the tt corner. Each table is run whole: both ends of the final bracket of every entry (the recorded value and 1 ps below it) for every vector, and the long-offset reference decks. Verdicts are judged with `judge_probe` against the references of the same setting, as `verdict` in `glean/constrain.py` does. The delay row kind is every slew row of the sg13g2_dfrbp_2 CLK->Q arc for both of its vectors, seven loads per deck.

| Kind | Table | Decks |
|---|---|---|
| setup | sg13g2_dfrbp_2 D/CLK setup_rising rise | 68 |
| hold | sg13g2_dfrbp_2 D/CLK hold_rising rise | 68 |
| recovery | sg13g2_dfrbp_2 RESET_B/CLK recovery_rising rise | 36 |
| removal | sg13g2_dfrbp_2 RESET_B/CLK removal_rising rise | 32 |
| pulse width | sg13g2_dfrbp_2 CLK min_pulse_width rise | 24 |
| non_seq | sg13g2_sdfbbp_1 SET_B/RESET_B non_seq_setup_rising rise | 576 |
| delay row | sg13g2_dfrbp_2 CLK->Q, 2 vectors, 7 slews | 14 |

Every deck was run once per setting with `Session.run` of libngspice, in three worker processes with one ngspice thread each. Crossing times are compared after removing the shift of the whole stimulus that a shorter quiet time gives. The time column holds the largest change of any crossing time (and, for delay rows, of any delay, transition and energy-window time). The level column holds the largest change of an end or window level and the charge column that of the charge drawn over an energy window. Time points are the rows that ngspice accepted. Analysis time is ngspice's own figure and process time is that of the worker over `Session.run`. Both depend on the load of the shared machine, whose load average ranged from 1.6 to 9.6 during the runs. A candidate of the first table was run right after its base on each deck, but the candidates of the second table ran later than their base, so their CPU savings are not comparable and only the time points are.

The present settings are a largest step of 100p on both deck kinds. The quiet time before the measured edges of a constraint deck is the hold (1 ns, plus 20 ns/pF of the 1 fF load) and then a lead of 1 ns, so 2.02 ns, which is 18% to 24% of the median stop time of a table's decks. A delay row holds its last vector 1 ns plus 20 ns/pF of its largest load.

## Results

The first table was made with `tools/deck_study.py BUILD --scratch SCRATCH -j 3 --constraint "step 1n" "lead 1/2" "hold 1/2" "lead and hold 1/2" --row "step 1n" "step 300p" "hold 1/2" "hold 3/4" --kinds setup hold recovery removal "pulse width" "delay row"`, BUILD being the build folder of that run and SCRATCH a folder for the runs.

| Kind | Candidate | Decks | Time (ps) | Level (mV) | Charge (fC) | Crossings changed | Verdicts changed | Failed runs | Analysis s (saving %) | Process s (saving %) | Time points (saving %) | Within 0.1 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup | before | 68 | | | | | | | 42.7 | 94.5 | 25733 | |
| setup | step 1n | 68 | +1.049 | -0.000 | +0.0000 | 0 | 0 | 0 | 38.7 (9.3) | 91.3 (3.5) | 21675 (15.8) | no |
| setup | lead 1/2 | 68 | -0.000 | -0.000 | +0.0000 | 0 | 0 | 0 | 42.1 (1.4) | 94.7 (-0.2) | 25401 (1.3) | yes |
| setup | hold 1/2 | 68 | +0.378 | -0.000 | +0.0000 | 0 | 0 | 0 | 41.4 (3.1) | 93.8 (0.8) | 25424 (1.2) | no |
| setup | lead and hold 1/2 | 68 | +0.378 | -0.000 | +0.0000 | 0 | 0 | 0 | 41.8 (2.2) | 93.9 (0.7) | 25083 (2.5) | no |
| hold | before | 68 | | | | | | | 38.4 | 165.4 | 25920 | |
| hold | step 1n | 68 | -0.267 | -0.000 | +0.0000 | 0 | 1 | 0 | 32.7 (14.8) | 156.4 (5.4) | 21759 (16.1) | no |
| hold | lead 1/2 | 68 | +0.178 | +0.000 | +0.0000 | 0 | 0 | 0 | 37.5 (2.4) | 159.9 (3.3) | 25604 (1.2) | no |
| hold | hold 1/2 | 68 | +0.328 | +0.000 | +0.0000 | 0 | 0 | 0 | 36.3 (5.5) | 157.1 (5.0) | 25595 (1.3) | no |
| hold | lead and hold 1/2 | 68 | +0.453 | +0.000 | +0.0000 | 0 | 1 | 0 | 37.7 (1.8) | 164.3 (0.7) | 25280 (2.5) | no |
| recovery | before | 36 | | | | | | | 15.4 | 122.6 | 9146 | |
| recovery | step 1n | 36 | -0.379 | -0.000 | +0.0000 | 0 | 0 | 0 | 12.8 (16.5) | 115.7 (5.7) | 7230 (20.9) | no |
| recovery | lead 1/2 | 36 | -0.000 | +0.000 | +0.0000 | 0 | 0 | 0 | 14.9 (3.2) | 118.9 (3.0) | 8966 (2.0) | yes |
| recovery | hold 1/2 | 36 | -0.710 | -0.000 | +0.0000 | 0 | 0 | 0 | 14.7 (4.1) | 120.1 (2.0) | 9002 (1.6) | no |
| recovery | lead and hold 1/2 | 36 | -0.710 | -0.000 | +0.0000 | 0 | 0 | 0 | 14.9 (2.8) | 122.6 (-0.0) | 8822 (3.5) | no |
| removal | before | 32 | | | | | | | 11.3 | 125.2 | 7527 | |
| removal | step 1n | 32 | -19.564 | +1200.000 | +0.0000 | 6 | 1 | 0 | 11.2 (1.1) | 128.2 (-2.4) | 5956 (20.9) | no |
| removal | lead 1/2 | 32 | +0.000 | +0.000 | +0.0000 | 0 | 0 | 0 | 12.2 (-8.1) | 130.2 (-4.0) | 7367 (2.1) | yes |
| removal | hold 1/2 | 32 | -22.350 | +0.000 | +0.0000 | 0 | 0 | 0 | 12.1 (-7.7) | 133.3 (-6.5) | 7429 (1.3) | no |
| removal | lead and hold 1/2 | 32 | -22.350 | +0.000 | +0.0000 | 0 | 0 | 0 | 11.8 (-5.1) | 129.3 (-3.3) | 7269 (3.4) | no |
| pulse width | before | 24 | | | | | | | 14.7 | 110.5 | 10519 | |
| pulse width | step 1n | 24 | -0.218 | -0.000 | +0.0000 | 0 | 0 | 0 | 13.7 (7.3) | 111.6 (-1.0) | 9074 (13.7) | no |
| pulse width | lead 1/2 | 24 | +0.167 | +0.000 | +0.0000 | 0 | 0 | 0 | 14.5 (1.5) | 111.6 (-1.0) | 10405 (1.1) | no |
| pulse width | hold 1/2 | 24 | +0.219 | -0.000 | +0.0000 | 0 | 0 | 0 | 15.2 (-2.9) | 114.3 (-3.5) | 10407 (1.1) | no |
| pulse width | lead and hold 1/2 | 24 | +0.409 | -0.000 | +0.0000 | 0 | 0 | 0 | 14.6 (0.8) | 111.5 (-0.9) | 10297 (2.1) | no |
| delay row | before | 14 | | | | | | | 99.3 | 127.4 | 10311 | |
| delay row | step 1n | 14 | -78.205 | +0.336 | +0.0890 | 0 | 0 | 0 | 81.7 (17.7) | 110.3 (13.4) | 7180 (30.4) | no |
| delay row | step 300p | 14 | -71.731 | +0.284 | +0.1714 | 0 | 0 | 0 | 91.5 (7.8) | 113.6 (10.8) | 7986 (22.5) | no |
| delay row | hold 1/2 | 14 | +2.995 | -0.290 | +0.0989 | 0 | 0 | 0 | 95.8 (3.5) | 123.9 (2.7) | 9405 (8.8) | no |
| delay row | hold 3/4 | 14 | -2.630 | -0.270 | +0.1463 | 0 | 0 | 0 | 105.4 (-6.2) | 125.8 (1.2) | 9861 (4.4) | no |

The candidates that failed in the first table were run again with smaller cuts, on the two kinds where every earlier candidate had failed (`--constraint "step 300p" "step 200p" "lead 3/4" "hold 3/4" "lead and hold 3/4" --kinds hold "pulse width"`).

| Kind | Candidate | Decks | Time (ps) | Level (mV) | Charge (fC) | Crossings changed | Verdicts changed | Failed runs | Analysis s (saving %) | Process s (saving %) | Time points (saving %) | Within 0.1 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hold | before | 68 | | | | | | | 38.4 | 165.4 | 25920 | |
| hold | step 300p | 68 | -0.278 | -0.000 | +0.0000 | 0 | 1 | 0 | 39.6 (-3.2) | 79.3 (52.0) | 22632 (12.7) | no |
| hold | step 200p | 68 | -0.245 | -0.000 | +0.0000 | 0 | 0 | 0 | 39.4 (-2.5) | 78.6 (52.5) | 23204 (10.5) | no |
| hold | lead 3/4 | 68 | +0.246 | +0.000 | +0.0000 | 0 | 0 | 0 | 41.9 (-9.1) | 84.1 (49.2) | 25748 (0.7) | no |
| hold | hold 3/4 | 68 | +0.429 | -0.000 | +0.0000 | 0 | 0 | 0 | 41.9 (-9.0) | 76.0 (54.1) | 25739 (0.7) | no |
| hold | lead and hold 3/4 | 68 | +0.279 | +0.000 | +0.0000 | 0 | 0 | 0 | 42.1 (-9.5) | 77.2 (53.3) | 25543 (1.5) | no |
| pulse width | before | 24 | | | | | | | 14.7 | 110.5 | 10519 | |
| pulse width | step 300p | 24 | +0.291 | -0.000 | +0.0000 | 0 | 0 | 0 | 16.9 (-14.8) | 42.5 (61.5) | 9395 (10.7) | no |
| pulse width | step 200p | 24 | -0.210 | -0.000 | +0.0000 | 0 | 0 | 0 | 16.5 (-11.7) | 42.0 (62.0) | 9612 (8.6) | no |
| pulse width | lead 3/4 | 24 | +0.434 | +0.000 | +0.0000 | 0 | 0 | 0 | 17.7 (-20.1) | 43.2 (60.9) | 10468 (0.5) | no |
| pulse width | hold 3/4 | 24 | +0.192 | -0.000 | +0.0000 | 0 | 0 | 0 | 18.9 (-28.4) | 38.0 (65.6) | 10474 (0.4) | no |
| pulse width | lead and hold 3/4 | 24 | +0.305 | +0.000 | +0.0000 | 0 | 0 | 0 | 18.0 (-21.9) | 37.3 (66.2) | 10413 (1.0) | no |

The largest changes of the constraint decks are found in probes at the pass boundary, where the output of the flip-flop is pushed out to several hundred picoseconds after the clock and small numerical changes move it further. The change of 1.2 V in the removal table with a 1n step is one such probe (RESET_B/CLK at entry (0, 2), 1 ps below the recorded value), whose Q_N output completes its move under one setting and does not under the other. In the delay rows, the delays and transitions alone moved by at most 0.263 ps (step 1n), 0.537 ps (step 300p), 0.542 ps (hold 1/2) and 0.212 ps (hold 3/4). The larger time changes there are those of the last crossing of the band 1 mV from the rail, which closes the energy window (up to 78 ps with a 1n step).

## Decision

| Candidate | Deck kind | Taken | Reason |
|---|---|---|---|
| largest step 1n | constraint | no | 1.049 ps on setup, and a verdict change on hold and removal |
| largest step 300p | constraint | no | 0.291 ps on pulse width, and a verdict change on hold |
| largest step 200p | constraint | no | 0.245 ps on hold |
| lead 1/2 | constraint | no | 0.178 ps on hold, although setup, recovery and removal moved by less than 1 fs |
| hold 1/2 | constraint | no | 22.350 ps on removal |
| lead and hold 1/2 | constraint | no | 22.350 ps on removal, and a verdict change on hold |
| lead 3/4 | constraint | no | 0.434 ps on pulse width |
| hold 3/4 | constraint | no | 0.429 ps on hold |
| lead and hold 3/4 | constraint | no | 0.305 ps on pulse width |
| largest step 1n | delay row | no | 78.205 ps on an energy-window time, 0.263 ps on a transition |
| largest step 300p | delay row | no | 71.731 ps on an energy-window time, 0.537 ps on a transition |
| hold 1/2 | delay row | no | 2.995 ps on an energy-window time, 0.542 ps on a transition |
| hold 3/4 | delay row | no | 2.630 ps on an energy-window time, 0.212 ps on a transition |

The constraint and delay row decks now read their largest step and hold from constants of their own (`LARGEST_STEP`, `HOLD_SECONDS`, `HOLD_SECONDS_PER_FARAD` and `LEAD_SECONDS` in `glean/measure/constraints.py`, and the `ROW_` constants in `glean/measure/timing.py`), which the study sets for each candidate. Their values are those before the study, and every deck of the study built with them is byte for byte the deck of the product code before the change.

## Not run

The non_seq table was not run whole under any candidate. Its 576 decks per setting were most of the work, and the run was stopped once every candidate had failed on another kind. The setup, recovery and removal tables were not run with the smaller cuts of the second table, for the same reason. The figures of the earlier study on captured decks (7.8% to 11.5% fewer iterations with a 1n step, moves of at most 0.06 ps, and a median quiet time of 4.0 ns) were not reproduced. The largest changes found here are at probes 1 ps from the pass boundary.
