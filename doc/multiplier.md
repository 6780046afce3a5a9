# Multiplier on the schematic

The multiplier of `xschem/multiplier.sch` holds the core of the hand analysis at the sizes of `design/multiplier/sizing.toml` and four trim DACs of 13, 13, 14 and 11 bits (sign bit included), 768 transistors in all. Every trim sums its set bits at one node, and a sign bit sends the sum into one of two nfet diodes. trim_a and trim_b add that current to h of their squarer and take the same from d3 (or the reverse), trim_bal adds to or takes from squarer b's loop bias and both its feeds, and trim_out sources into out or sinks from it. A steering DAC about a fixed half, as first drawn, left a floating tap at every bit that ngspice could not follow from one code to the next, and its fixed half shortened the dead-zone margin; with signed input trims the hand analysis's dead-zone ledger is met (78 nA at fs_m40).

Each squarer follower (M1, M2) is held by a flipped voltage follower whose loop has its dominant pole at the follower's drain. An nfet gate capacitor of 6 x 6 um in inversion (C1, C2, gate at d1 or d2, source and drain at vss) sits at each of those drains. The hand analysis's loop ledger sizes it for 63 degrees of phase margin at ss_125. Without it the loop's crossing lay above the level shift's pole, and the block oscillated (see Damping).

## Results

The dc, ac and thd figures below are from the clean-clone CI run of commit e5bbed0 (`signoff run signoff/multiplier.toml`, 2026-12-24 16:52, 4437 s for the spec check on 8 cores shared with the offset run below). The hand analysis's figures are from `make analysis` on the same tree. ngspice's own `fourier` on the linearized record of a thd run at tt_27 with Iy = 5 uA (`signoff sim` on the same tree) gives 0.494 %, against 0.496 % from `lazcell.measure thd` on the same file.

| row | schematic, trimmed | untrimmed | hand analysis | verdict |
|---|---|---|---|---|
| nonlinearity (%) | 0.96 to 1.75 at eight corners; 2.40 at tt_125, 5.30 at ff_125, 7.71 at fs_125 | 1.84 to 6.92, worst fs_125 | 1.27 from the law alone at ss_125, 3.05 before trim | missed at three hot corners |
| gain | 0.922 to 1.052, and 0.883 at fs_125 | | 0.986 to 1.052 | missed at fs_125 |
| supply (uA) | 119.5 to 123.2 | | 142.3 with every trim at full current | met |
| x feedthrough (%) | -0.10 to 0.62, and 2.85 at ff_125, 4.40 at fs_125 | | | stretch, missed hot |
| y feedthrough (%) | 0.48 to 0.84 | | | stretch, met |
| nonlinearity over 20 samples at tt_27 (%) | 1.18 to 4.30 | 9.34 to 44.7 | median 5.4 at the worst corner of the budget | stretch, missed |
| bandwidth (MHz) | 73.6 (ss_125) to 98.1 (ff_m40) | | 27.7, the pole of hb at ss_125 | met |
| peaking (dB) | 21.2 (ss_125) to 24.6 (fs_m40) | | loops ledger met, 63 degrees | missed at every corner |
| thd (%) | 0.28 (ff_m40, Iy = -5 uA) to 0.96 (fs_125, Iy = -5 uA) | | | met; stretch row of 0.8 % missed at fs_125 |

| corner | nonlinearity, trimmed (%) | untrimmed (%) | x feedthrough (%) | bandwidth (MHz) | peaking (dB) | thd at Iy = -5 / 5 uA (%) |
|---|---|---|---|---|---|---|
| tt_27 | 0.96 | 2.49 | 0.05 | 84.2 | 23.8 | 0.49 / 0.50 |
| tt_m40 | 1.18 | 1.90 | 0.24 | 93.7 | 24.6 | 0.32 / 0.50 |
| tt_125 | 2.40 | 3.55 | 0.62 | 76.1 | 21.8 | 0.70 / 0.54 |
| ss_m40 | 1.20 | 1.91 | 0.20 | 89.3 | 24.0 | 0.36 / 0.53 |
| ss_125 | 1.75 | 3.15 | -0.04 | 73.6 | 21.2 | 0.77 / 0.66 |
| ff_m40 | 0.98 | 2.05 | 0.16 | 98.1 | 24.4 | 0.28 / 0.50 |
| ff_125 | 5.30 | 5.27 | 2.85 | 78.7 | 22.5 | 0.74 / 0.42 |
| sf_m40 | 1.20 | 1.96 | 0.25 | 94.3 | 24.4 | 0.31 / 0.52 |
| sf_125 | 1.53 | 3.03 | -0.10 | 76.3 | 21.9 | 0.66 / 0.56 |
| fs_m40 | 1.01 | 1.84 | 0.12 | 93.2 | 24.6 | 0.32 / 0.50 |
| fs_125 | 7.71 | 6.92 | 4.40 | 76.0 | 21.7 | 0.96 / 0.50 |

The codes found at the nominal corners are small: trim_a 0 to 2 steps, trim_b -1 to -2, trim_bal 17 to 20 and trim_out 12 to 13, every one within range. Over the 20 samples at tt_27 of the CI run, trim_a spans -182 to 128 of its 326 steps (-0.91 to 0.64 uA of squarer a's Iin), trim_b -240 to 140 (-1.20 to 0.70 uA), trim_bal -64 to 178 of 502 (-0.32 to 0.89 uA of squarer b's loop bias), and trim_out reaches its full scale of 118 steps (2.36 uA) in both directions. In 3 of the 20 samples trim_out is flagged out of range, so those samples keep an offset beyond what the DAC can null. The steps were read from each run's printed codes with the bit weights of the sizing table. The hot corners moved by up to 0.16 points of nonlinearity against the CI run of commit 1ca86f7, before C1, C2 and the wider trim_bal, while the cold corners kept their figures to four digits.

The differences over 20 % from the analysis and their likely causes:

- The hot corners ff_125 and fs_125 miss by a factor of 2 to 3 against the analysis's untrimmed 2.6 to 2.8 %. The x feedthrough there (2.9 and 4.4 %) is an error in Ix alone, which the trims, set at 27 C, do not follow. The headroom ledger already puts the input stage's pfet FVF follower pwx 47 mV short of saturation at fs_125 with Ix = 5 uA, and the fast nfet corners are where the follower's drain falls furthest.
- The supply is 19 uA under the branch ledger, because the ledger counts every trim at its full current and the benches' codes are small.
- The untrimmed nonlinearity over mismatch reaches 44.5 %, beyond the analysis's untrimmed sigma, because an untrimmed sample can push a squarer's output to zero at the grid's edge, where the dead zone clips it. trim_out at its full scale in 3 of 20 samples says the same of the output offset: the schematic's untrimmed offset is several times the analysis's untrimmed sigma of about 0.6 uA.
- The bandwidth is 2.7 times the lowest pole of the analysis's pole ledger (hb, 27.7 MHz at ss_125). The ledger takes h without the closure loop's feedback, and an ac run of that node alone puts its pole at about four times the ledger's figure. The resonance near 45 MHz also lifts the response before it falls, which moves the -3 dB point up.
- The peaking is not in the analysis at all. Its loop ledger holds each loop alone, and the resonance comes from the follower loops and the closure loop together (see Damping).

## Offset over mismatch

The offset bench is not in `signoff/multiplier.toml`, for the cost given under Cost of the search. It was run once on the tree of commit e5bbed0 by `signoff run --only spec` on a copy of the configuration that held only the offset bench and the two offset rows. That run was stopped when five of the eleven corners had all 40 samples, because the whole run would have outlasted the session. The figures below were computed from the 40 runs of each of those corners (their printed `offset_ua` and `offset_untrimmed_ua`), as the mean and three times the sample standard deviation.

| corner | mean (uA) | sigma (uA) | mean - 3 sigma to mean + 3 sigma (uA) | trim_out out of range | untrimmed mean (uA) | untrimmed sigma (uA) | untrimmed, mean +- 3 sigma (uA) |
|---|---|---|---|---|---|---|---|
| tt_27 | -0.009 | 0.171 | -0.52 to 0.50 | 11 of 40 | -0.085 | 0.496 | -1.57 to 1.40 |
| tt_m40 | -0.022 | 0.244 | -0.75 to 0.71 | 11 of 40 | -0.105 | 0.576 | -1.83 to 1.62 |
| tt_125 | 0.004 | 0.131 | -0.39 to 0.40 | 11 of 40 | -0.051 | 0.427 | -1.33 to 1.23 |
| ss_m40 | -0.020 | 0.236 | -0.73 to 0.69 | 11 of 40 | -0.102 | 0.563 | -1.79 to 1.59 |
| ss_125 | 0.006 | 0.126 | -0.37 to 0.38 | 11 of 40 | -0.060 | 0.420 | -1.32 to 1.20 |

The locked row (within +-0.4 uA) is missed at tt_27, tt_m40 and ss_m40, and the untrimmed row by a factor of about 4. The hand analysis's offset ledger gives 0.333 uA at ff_m40 for the trimmed part. The spread comes almost entirely from the samples where trim_out ends at its full scale: the search nulls every other sample to a few nA at 27 C, and the cold corners add the drift of the untrimmed part. A least-squares fit over the 40 samples at tt_27 gives the nominal current of the trim_out code (its steps times 20 nA) as -3.3 times the untrimmed offset less 0.53 times the balance current that trim_bal found. Two things follow. The trim_out DAC seems to deliver about a third of its nominal step, so its range of 118 steps covers about 0.8 uA and not 2.36 uA, and the balance trim moves the output offset, which the plan's Trims section expected it to leave alone. Neither was traced to a device in this work.

## Damping

A transient run of the thd bench's deck with every trim code at its zero, at tt_27 and without C1 and C2 (the schematic of commit 1ca86f7, 1 us at a 50 ps step), oscillated from the first nanoseconds: d1a swung 1.7 V peak to peak at 48 MHz, hb at 36 MHz, and Iout 50 uA peak to peak. The ac sweep of the same operating point showed only 0.76 dB of peaking, because an ac analysis cannot see a loop that is unstable. The loop ledger had already given 4.4 degrees for the follower loops. Capacitors of 100 fF at the four follower drains still let it oscillate, and 300 fF stopped it.

With C1 and C2 drawn, the transient record of the thd bench holds 0.01 % of the fundamental between the harmonics at tt_27, but the ac response peaks by 21 to 24 dB near 45 MHz at every corner. Every node of both squarers and the inverter peaks at the same frequency. The attempts below added ideal elements to the ac deck of the present schematic at tt_27, with every trim code at its zero and Iy = 5 uA, each at the four follower drains unless named otherwise.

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

Only a series RC at the follower drains meets both rows at tt_27. With 2 pF and 5 kOhm it gave 1.02 dB and 50.1 MHz at ss_125, 0.86 dB at ff_125, 0.55 dB at ss_m40 and 0.47 dB at ff_m40, so even the best attempt sits on both limits at ss_125. Drawn as nfet gate capacitors, the four 2 pF capacitors would add about 950 um2 of gate to a block that already misses its area row, and the resistor needs a device that the design tables do not have yet. The resonance lies between the follower loops' crossing (about 36 MHz at ss_125 with C1 and C2) and the closure loops' poles (28 to 47 MHz at h and d3), which is why neither a faster nor a slower follower loop alone removes it. The peaking row therefore stays open in `signoff/pending` with these figures.

## Cost of the search

The search is 6 dc sweeps of one schedule source, 214 points of which 172 are measured (211 and 169 before trim_bal gained its 14th bit). The dc bench adds two sweeps of the 121-point grid, the offset bench two operating points, the ac bench an ac sweep of 141 points and the thd bench a transient of 10 us (about 660 time points, 8 s of analysis at tt_27 once the loops are damped, against 4577 accepted and 2131 rejected points for 2 us while the block oscillated). Each run's log holds the search's own analysis time, and `make search-cost` prints the search's points times the time of one against the CI budget after each sign-off. In `signoff sim signoff/multiplier.toml dc` at tt_27 on the work tree just before C1 and C2 were added, with 16 simulations sharing 8 cores, the search took 140.6 s, 0.666 s a point (`python -m lazcell.search` on that run's log). `make search-cost` after the CI run of commit e5bbed0, whose cores the offset run shared, printed 1.057 s a point and 226 s a run at the median of its 53 dc runs, 17 622 s of one core for the searches of that sign-off. The locked offset row (40 samples at eleven corners) would take 440 such searches and the project's row of 20 samples at every corner another 220, about 62 000 and 31 000 s of one core at that rate, against the 60-minute CI budget, so neither is in `signoff/multiplier.toml`. Most of a search point's cost is Newton iterations. In a profile of the dc deck of the CI run of commit 5d03325 at ff_125 (`rusage` around each sweep), a search point took 31 to 84 of them, against 6 for a point of the grid, because each toggles a DAC bit or moves both inputs by 10 uA. Halving the input steps cut the iterations by 15 %, while the default reltol, the KLU solver and a two-step toggle did not help (runs of the same deck, not committed).
