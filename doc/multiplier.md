# Multiplier on the schematic

The multiplier of `xschem/multiplier.sch` holds the core of the hand analysis at the sizes of `design/multiplier/sizing.toml` and four trim DACs of 13, 13, 14 and 11 bits (sign bit included), 758 transistors in all. Every trim sums its set bits at one node, and a sign bit sends the sum into one of two nfet diodes. trim_a and trim_b add that current to h of their squarer and take the same from d3 (or the reverse), trim_bal adds to or takes from squarer b's loop bias and both its feeds, and trim_out sources into out or sinks from it. A steering DAC about a fixed half, as first drawn, left a floating tap at every bit that ngspice could not follow from one code to the next, and its fixed half shortened the dead-zone margin; with signed input trims the hand analysis's dead-zone ledger is met (18 nA at fs_m40).

## Results

The figures below are from `signoff run signoff/multiplier.toml` on the work tree at 09:18 on 2026-12-24 (37 minutes on 8 cores), with the dc bench's trim search at 27 C before its balance codes were corrected for squarer b's gain law. Only the nominal rows and the locked stretch rows over 20 samples at tt_27 ran. The hand analysis's figures are from `make analysis` on the same tree.

| row | schematic, trimmed | untrimmed | hand analysis | verdict |
|---|---|---|---|---|
| nonlinearity (%) | 0.96 to 1.74 at eight corners; 2.38 at tt_125, 5.09 at ff_125, 7.55 at fs_125 | 1.84 to 6.76, worst fs_125 | 1.27 from the law alone at ss_125, 3.05 before trim | missed at three hot corners |
| gain | 0.926 to 1.052, and 0.886 at fs_125 | | 0.986 to 1.052 | missed at fs_125 |
| supply (uA) | 119.5 to 123.1 | | 141.1 with every trim at full current | met |
| x feedthrough (%) | -0.10 to 0.62, and 2.86 at ff_125, 4.41 at fs_125 | | | stretch, missed hot |
| y feedthrough (%) | 0.48 to 0.83 | | | stretch, met |
| nonlinearity over 20 samples at tt_27 (%) | 1.00 to 4.13 | 3.30 to 44.5 | median 5.4 at the worst corner of the budget | stretch, missed |

Every code found was within range at every nominal corner. The differences over 20 % from the analysis and their likely causes:

- The hot corners ff_125 and fs_125 miss by a factor of 2 to 3 against the analysis's untrimmed 2.6 to 2.8 %. The x feedthrough there (2.9 and 4.4 %) is an error in Ix alone, which the trims, set at 27 C, do not follow. The headroom ledger already puts the input stage's pfet FVF follower pwx 47 mV short of saturation at fs_125 with Ix = 5 uA, and the fast nfet corners are where the follower's drain falls furthest.
- The supply is 18 uA under the branch ledger, because the ledger counts every trim at its full current and the benches' codes are small.
- The untrimmed nonlinearity over mismatch reaches 44.5 %, beyond the analysis's untrimmed sigma, because an untrimmed sample can push a squarer's output to zero at the grid's edge, where the dead zone clips it.

## Cost of the search

The search is 6 dc sweeps of one schedule source, 211 points of which 169 are measured, and the dc bench then runs two sweeps of the 121-point grid. A searched dc run took about 180 s of one core in the run above, and an offset run about 90 s. The locked offset row (40 samples at eleven corners) would take 11 CPU-hours and the project's row of 20 samples at every corner another 11, against the 8 CPU-hours of the 60-minute CI budget on 8 cores, so neither is in the configuration yet. Each point costs 5 to 30 Newton iterations of the 758-transistor block.
