# Multiplier on the schematic

The multiplier of `xschem/multiplier.sch` holds the core of the hand analysis at the sizes of `design/multiplier/sizing.toml` and four trim DACs of 13, 13, 14 and 11 bits (sign bit included), 774 nfet and pfet devices in all, six of them gate capacitors (C1, C2 and C3 of each squarer) and four of them triode resistors (r1 and r2 of each squarer). Every trim sums its set bits at one node, and a sign bit sends the sum into one of two nfet diodes. trim_a and trim_b add that current to h of their squarer and take the same from d3 (or the reverse), trim_bal adds to or takes from squarer b's loop bias and both its feeds, and trim_out sources into out or sinks from it. A steering DAC about a fixed half, as first drawn, left a floating tap at every bit that ngspice could not follow from one code to the next, and its fixed half shortened the dead-zone margin; with signed input trims the hand analysis's dead-zone ledger is met (78 nA at fs_m40).

Three gate capacitors damp each squarer's loops (see Damping): C1 and C2 at the follower drains, each in series with a triode nfet (r1, r2), and C3 at h. The block settles over its input range at every corner and over mismatch: the rows settling and settling_mismatch are met on the schematic, and scratch transients of the same 40 samples at every corner settle too (see Damping).

## Results

The figures below are from `signoff run signoff/multiplier.toml --only spec` on the tree of commit 32beb80 (2026-12-25 13:05, 2682 s on 8 cores shared with scratch transients at a lower priority). That configuration did not yet list `iout_pp_na` as printed in nA, so signoff read the two settling rows' figures, all under 0.000001 nA, as lacking their prefix; the figures below are those that the runs printed. The hand analysis's figures are from `make analysis` on the same tree. ngspice's own `fourier` on the linearized record of a thd run at tt_27 with Iy = 5 uA (`signoff sim` on the tree of commit e5bbed0, before C3) gives 0.494 %, against 0.496 % from `lazcell.measure thd` on the same file.

Every row holds with Ix and Iy from ideal current sources at the pins, as in every bench. Other sources move the figures, and some rows then fail. Capacitance at a pin lowers the bandwidth: with 1 pF from ix to vss the ac bench gave 37.4 MHz at ss_125 and 38.4 to 44.9 MHz at the other hot corners and at tt_27, under the 50 MHz row, and 49.7 to 52.1 MHz at the cold corners (scratch ac decks of the schematic of commit 658349e, before r1 and r2, trim codes at zero; not run again since). A finite source resistance moves the gain: with 10 MOhm from each pin to vdd/2, the dc bench's deck of the run above at ff_125, trims found at 27 C, gives quadrant gains of 0.942, 0.988, 1.017 and 0.919 (against 1.028, 0.991, 0.936 and 0.922 without it), so the (+, -) quadrant fails the gain row, and the x feedthrough of 2.85 % becomes a y feedthrough of -2.23 %.

| row | schematic, trimmed | untrimmed | hand analysis | verdict |
|---|---|---|---|---|
| nonlinearity (%) | 0.96 to 1.75 at eight corners; 2.40 at tt_125, 5.30 at ff_125, 7.71 at fs_125 | 1.84 to 6.92, worst fs_125 | 1.27 from the law alone at ss_125, 3.05 before trim | missed at three hot corners |
| gain | 0.922 to 1.052, and 0.883 at fs_125 | | 0.986 to 1.052 | missed at fs_125 |
| supply (uA) | 119.5 to 123.2 | | 142.3 with every trim at full current | met |
| x feedthrough (%) | -0.10 to 0.62, and 2.85 at ff_125, 4.40 at fs_125 | | | stretch, missed hot |
| y feedthrough (%) | 0.48 to 0.84 | | | stretch, met |
| nonlinearity over 20 samples at tt_27 (%) | 1.25 to 4.19 | 9.34 to 44.7 | median 5.4 at the worst corner of the budget | stretch, missed |
| bandwidth (MHz) | 93.2 (ss_125) to 109.6 (fs_m40) | | 20.8, the pole of hb at ss_125 | met |
| peaking (dB) | 3.01 (ss_125, fs_125) to 4.40 (ff_m40) | | loop ledger met, 76 degrees, each loop alone | missed at every corner |
| thd (%) | 0.27 (ff_m40, Iy = -5 uA) to 0.94 (fs_125, Iy = -5 uA) | | | met; stretch row of 0.8 % missed at fs_125 |
| settling (nA) | 1e-7 to 7e-7 at every corner and Iy | | | met |
| settling over 40 samples at ss_m40, Iy = -5 uA (nA) | 1e-7 to 7e-7 | | | met |

| corner | nonlinearity, trimmed (%) | untrimmed (%) | x feedthrough (%) | bandwidth (MHz) | peaking (dB) | thd at Iy = -5 / 5 uA (%) | settling, worst of the three Iy (nA) |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.96 | 2.49 | 0.05 | 103.0 | 3.54 | 0.48 / 0.49 | 2.1e-07 |
| tt_m40 | 1.18 | 1.90 | 0.24 | 108.6 | 3.95 | 0.31 / 0.50 | 4e-07 |
| tt_125 | 2.40 | 3.55 | 0.62 | 94.0 | 3.11 | 0.68 / 0.53 | 4e-07 |
| ss_m40 | 1.20 | 1.91 | 0.20 | 108.4 | 3.58 | 0.35 / 0.53 | 4e-07 |
| ss_125 | 1.75 | 3.15 | -0.04 | 93.2 | 3.01 | 0.74 / 0.64 | 5e-07 |
| ff_m40 | 0.98 | 2.05 | 0.16 | 109.4 | 4.40 | 0.27 / 0.50 | 5e-07 |
| ff_125 | 5.30 | 5.27 | 2.85 | 94.6 | 3.36 | 0.73 / 0.40 | 2.4e-07 |
| sf_m40 | 1.20 | 1.96 | 0.25 | 107.3 | 3.95 | 0.30 / 0.52 | 6.1e-07 |
| sf_125 | 1.53 | 3.03 | -0.10 | 93.7 | 3.14 | 0.63 / 0.55 | 4.4e-07 |
| fs_m40 | 1.01 | 1.84 | 0.12 | 109.6 | 3.93 | 0.31 / 0.50 | 7e-07 |
| fs_125 | 7.71 | 6.92 | 4.40 | 94.0 | 3.01 | 0.94 / 0.48 | 7e-07 |

The codes found at the nominal corners are small: trim_a 0 to 2 steps, trim_b -1 to -2, trim_bal 17 to 20 and trim_out 12 to 13, every one within range. Over the 20 samples at tt_27 of the run, trim_a spans -158 to 121 of its 326 steps (-0.79 to 0.61 uA of squarer a's Iin), trim_b -247 to 151 (-1.24 to 0.76 uA), trim_bal -57 to 176 of 502 (-0.29 to 0.88 uA of squarer b's loop bias), and trim_out reaches its full scale of 118 steps in both directions. The steps were read from each run's printed codes with the bit weights of the sizing table. trim_out's step is not the table's 0.02 uA: its bits hang on the same fine and coarse gate lines (ntf, ntc) as the other three trims, so its unit is theirs, and operating points at tt_27 with zero inputs and one bit set at a time (scratch decks of the schematic of commit 658349e) give 5.12 nA a step and +0.588 and -0.598 uA at full code, with the fine bits at their stated relative weights and each coarse bit at 30.5 of its 32 steps. In 3 of the 20 samples (3, 10 and 14) trim_out is flagged out of range, and those samples keep an output offset that its range of about 0.6 uA cannot null; that short range is part of the offset miss that `signoff/pending` lists.

The differences over 20 % from the analysis and their likely causes:

- The hot corners ff_125 and fs_125 miss by a factor of 2 to 3 against the analysis's untrimmed 2.6 to 2.8 %. The x feedthrough there (2.9 and 4.4 %) is an error in Ix alone, which the trims, set at 27 C, do not follow. The headroom ledger already puts the input stage's pfet FVF follower pwx 47 mV short of saturation at fs_125 with Ix = 5 uA, and the fast nfet corners are where the follower's drain falls furthest.
- The supply is 19 uA under the branch ledger, because the ledger counts every trim at its full current and the benches' codes are small.
- The untrimmed nonlinearity over mismatch reaches 44.7 %, beyond the analysis's untrimmed sigma, because an untrimmed sample can push a squarer's output to zero at the grid's edge, where the dead zone clips it.
- The bandwidth is 4.5 times the lowest pole of the analysis's pole ledger (hb, 20.8 MHz at ss_125 with C3). The ledger takes h without the closure loop's feedback, so the closed loop's pole lies above the node's own, and the rise of 3 to 4.4 dB at 20 to 63 MHz lifts the response before it falls, which moves the -3 dB point up.
- The peaking is not in the analysis at all. Its loop ledger holds each loop alone, and the rise comes from the loops acting together (see Damping).

## Offset over mismatch

The offset bench is not in `signoff/multiplier.toml`, for the cost given under Cost of the search. It was run once on the tree of commit e5bbed0 by `signoff run --only spec` on a copy of the configuration that held only the offset bench and the two offset rows. That run was stopped when five of the eleven corners had all 40 samples, because the whole run would have outlasted the session. The figures below were computed from the 40 runs of each of those corners (their printed `offset_ua` and `offset_untrimmed_ua`), as the mean and three times the sample standard deviation.

| corner | mean (uA) | sigma (uA) | mean - 3 sigma to mean + 3 sigma (uA) | trim_out out of range | untrimmed mean (uA) | untrimmed sigma (uA) | untrimmed, mean +- 3 sigma (uA) |
|---|---|---|---|---|---|---|---|
| tt_27 | -0.009 | 0.171 | -0.52 to 0.50 | 11 of 40 | -0.085 | 0.496 | -1.57 to 1.40 |
| tt_m40 | -0.022 | 0.244 | -0.75 to 0.71 | 11 of 40 | -0.105 | 0.576 | -1.83 to 1.62 |
| tt_125 | 0.004 | 0.131 | -0.39 to 0.40 | 11 of 40 | -0.051 | 0.427 | -1.33 to 1.23 |
| ss_m40 | -0.020 | 0.236 | -0.73 to 0.69 | 11 of 40 | -0.102 | 0.563 | -1.79 to 1.59 |
| ss_125 | 0.006 | 0.126 | -0.37 to 0.38 | 11 of 40 | -0.060 | 0.420 | -1.32 to 1.20 |

The locked row (within +-0.4 uA) is missed at tt_27, tt_m40 and ss_m40, and the untrimmed row by a factor of about 4. The hand analysis's offset ledger gives 0.333 uA at ff_m40 for the trimmed part. The spread comes almost entirely from the samples where trim_out ends at its full scale: the search nulls every other sample to a few nA at 27 C, and the cold corners add the drift of the untrimmed part. A least-squares fit over the 40 samples at tt_27 gives the nominal current of the trim_out code (its steps times the table's 20 nA) as -3.3 times the untrimmed offset less 0.53 times the balance current that trim_bal found. The first factor lies near the 3.9 that the DAC as drawn predicts, whose step is 5.12 nA, not 20 nA, and whose range is about 0.6 uA each way (see Results); trim_out's short range is part of this row's miss. The second says that the balance trim moves the output offset, which the plan's Trims section expected it to leave alone; that was not traced to a device.

## Damping

Each squarer holds three loops. Each follower loop (M1 or M2 with its level shift and feedback device) has its dominant pole at the follower's drain, below the level shift's pole, set by an nfet gate capacitor of 6 x 6 um in inversion (C1 or C2, gate at d1 or d2). The channel of each of these capacitors (source and drain, node e1 or e2) goes to vss through a triode nfet of 0.42 x 2 um with its gate at vdd (r1, r2), whose resistance (19.8 kOhm at tt_27 and 33.9 kOhm at ss_125 in op runs of the device by `tests/test_analysis.py`) puts a zero into the loop at 1/(R C) and flattens the follower's closed-loop response. The loop ledger gives at least 76 degrees at ss_125 and sf_125 with each loop taken alone. The closure loop runs from h through the follower M2 to x2, through M3 to d3 and back through md and mc to h. Its gain gm3/gm4 is 1 at zero input and rises as the squarer's Iin falls, because M4's current falls and M3's rises; at Ix = Iy = -5 uA squarer a takes the whole input, and its M4 carries 1.2 uA against 11.3 uA in M3 at ss_m40 (operating point of a scratch deck of the schematic of commit 32beb80, trim codes at zero). C3, an nfet gate capacitor of 3.2 x 3.2 um at h (66 to 70 fF in inversion at 1 V over the corners), makes h the closure loop's dominant pole. The follower and closure loops act together, which the loop ledger, holding each loop alone at the ac bench's bias, cannot show; the settle bench judges it.

In the run of the Results, the settle bench leaves at most 7e-7 nA of Iout over the last 200 ns at every corner and each of Iy = -5, 0 and 5 uA, and at most 7e-7 nA in every one of the 40 samples at ss_m40 with Ix = Iy = -5 uA (the row settling_mismatch; samples 36, 38 and 7 among them). The same 40 samples with the codes that the trim search finds at 27 C (bench settle_trimmed, `signoff sim` of it alone on the tree of commit b351b75, 21 minutes on 8 cores) leave at most 7e-7 nA; trim_out is flagged out of range in 11 of them, the short range of the offset miss. Scratch transients of the schematic of commit 32beb80 over the same 40 samples cover the other corners: the settle bench's sources and pulse, trim codes at zero, 0.3 us at 0.2 ns steps, 840 runs in all (Iy = -5 uA at the eleven corners, Iy = 5 and 0 uA at the five cold corners). In every run the ring after the pulse decays: Iout's peak-to-peak over 20 ns is at most 19.8 nA at 140 ns (ff_m40, sample 37), 0.68 nA at 200 ns and 0.0091 nA at 300 ns (both ss_125, sample 38, Iy = -5 uA), and at most 0.0004 nA at 300 ns at the cold corners; the record resolves 0.00001 nA. The hot corners decay slowest.

At the ac bench's bias the response still rises by 3.01 to 4.40 dB at 20 to 63 MHz at every corner, so the peaking row stays open. C3 is still needed: with c3a and c3b cut from h, the response at that bias rises by 12 to 29 dB at 67 to 79 MHz at tt_27, ss_125 and ff_m40, and at Ix = Iy = -5 uA by 24 to 35 dB at 75 to 79 MHz at ss_m40 (nominal and sample 36), tt_m40 and ff_m40 (scratch ac decks of the schematic of commit 32beb80, trim codes at zero). The attempts below were made against the peaking row on the schematic of commit e5bbed0, before C3 and r1, r2, by adding ideal elements to the ac deck at tt_27 with every trim code at its zero and Iy = 5 uA, each at the four follower drains unless named otherwise.

| attempt | peaking (dB) | at (MHz) | bandwidth (MHz) |
|---|---|---|---|
| C1 and C2 as drawn | 24.0 | 44.7 | 82.8 |
| 300 fF more | 12.3 | 35.5 | 69.2 |
| 1 pF more | 4.3 | 25.1 | 50.0 |
| 3 pF more | 1.0 | 2.8 | 20.9 |
| 300 fF in series with 27 kOhm | 11.6 | 44.7 | 84.7 |
| 1 pF in series with 10 kOhm | 4.0 | 39.8 | 83.6 |
| 1 pF in series with 5 kOhm | 2.5 | 28.2 | 72.1 |
| 2 pF in series with 10 kOhm | 3.2 | 44.7 | 84.7 |
| 2 pF in series with 5 kOhm | 0.71 | 3.2 | 71.7 |
| 3 pF in series with 3 kOhm | 0.74 | 2.2 | 34.1 |
| 100 fF from d1 to x1 (and d2 to x2) | 14.7 | 31.6 | 64.0 |
| 300 fF from d1 to x1 (and d2 to x2) | 8.6 | 22.4 | 45.2 |
| 100 fF across each level shift (d1 to s1) | 17.6 | 44.7 | 85.0 |
| 300 fF at x1 and x2 | 21.6 | 31.6 | 61.0 |
| 100 fF at ha and hb | 9.8 | 39.8 | 61.9 |
| 100 fF at d3a and d3b | 22.0 | 35.5 | 58.2 |
| 100 fF at s1 and s2 | 21.1 | 39.8 | 68.0 |

With 2 pF and 5 kOhm at each follower drain the peaking was 1.02 dB and the bandwidth 50.1 MHz at ss_125, 0.86 dB at ff_125, 0.55 dB at ss_m40 and 0.47 dB at ff_m40, so even that attempt sat on both limits at ss_125; drawn as nfet gate capacitors, the four 2 pF capacitors would add about 950 um2 of gate to a block that already misses its area row. These attempts were not repeated with C3 and r1, r2.

## Cost of the search

The search is 6 dc sweeps of one schedule source, 214 points of which 172 are measured (211 and 169 before trim_bal gained its 14th bit). The dc bench adds two sweeps of the 121-point grid, the offset bench two operating points, the ac bench an ac sweep of 141 points and the thd bench a transient of 10 us (about 660 time points, 8 s of analysis at tt_27). The settle bench runs no search, only a transient of 2 us at steps of at most 0.2 ns; settle_trimmed runs the search before it, and its 40 runs at ss_m40 (see Damping) took 4735 s of one core for their searches, 0.536 s a point at the median (`python -m lazcell.search` on that run's logs). Each run's log holds the search's own analysis time, and `make search-cost` prints the search's points times the time of one against the CI budget after each sign-off. In `signoff sim signoff/multiplier.toml dc` at tt_27 on the work tree just before C1 and C2 were added, with 16 simulations sharing 8 cores, the search took 140.6 s, 0.666 s a point (`python -m lazcell.search` on that run's log). `make search-cost` after the CI run of commit e5bbed0, whose cores the offset run shared, printed 1.057 s a point and 226 s a run at the median of its 53 dc runs, 17 622 s of one core for the searches of that sign-off. The locked offset row (40 samples at eleven corners) would take 440 such searches and the project's row of 20 samples at every corner another 220, about 62 000 and 31 000 s of one core at that rate, against the 60-minute CI budget, so neither is in `signoff/multiplier.toml`. Most of a search point's cost is Newton iterations. In a profile of the dc deck of the CI run of commit 5d03325 at ff_125 (`rusage` around each sweep), a search point took 31 to 84 of them, against 6 for a point of the grid, because each toggles a DAC bit or moves both inputs by 10 uA. Halving the input steps cut the iterations by 15 %, while the default reltol, the KLU solver and a two-step toggle did not help (runs of the same deck, not committed).
