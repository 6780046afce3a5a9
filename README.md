# lazcell

lazcell is a Python library that writes Magic Tcl for sky130 layout primitives and composes analog blocks from them. Its first block is a current-mode four-quadrant translinear multiplier, Iout = Ix·Iy/IB with IB = 10 uA on one 1.8 V supply, after the multiplier of "Low Voltage High Performance CMOS Current Mode Four-Quadrant Analog Multiplier Circuit" (sections 2.1 and 2.2). A beta-multiplier bias cell follows it.

Every layout is drawn from source. The generators place Magic's own sky130 device generators (`magic::gencell`), route them on li1, metal1 and metal2, and write the Tcl, the netlist and a check manifest of each cell from the same objects.

## Use

Two commands do all set-up on a fresh machine with the tools listed below.

| command | what it does |
|---|---|
| `make` | builds every layout and netlist into `build/` and runs a whole `signoff run` on each configuration |
| `make test` | runs pytest, `make check-layout` and `signoff run` on every configuration (failing on FAIL or ERROR), and prints `signoff/pending` |

Two shorter loops serve design work. `make sim BENCH=mirror CORNER=ss_125` runs one bench at one corner with `signoff sim`, and `make layout-check` runs drc, lvs, pex and spec after a layout change.

Each target creates `.venv` first and installs numpy, scipy, spicelib, gdstk, sympy and pytest into it. Every one of these packages was served by PyPI, so nothing stands in for a missing one.

The machine must have Magic, Netgen and ngspice on the PATH, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. The project needs `signoff` as a tool and never wraps or edits it. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Cells

| cell | generator | contents |
|---|---|---|
| `quad_n_row` | `quad` | nfet_01v8 loop quad, M1 to M4 at W = 2 um, L = 1 um, two units each, common-centroid in one row with end dummies, in a p-tap ring |
| `quad_n_two_rows` | `quad` | the same quad in two rows, with M3 and M4 at W = 4 um |
| `quad_p_row` | `quad` | pfet_01v8 loop quad in one row, in an n-well with an n-tap ring |
| `mirror_n_2to1` | `mirror` | nfet_01v8 2:1 mirror of W = 2 um, L = 1 um units, output, input, output in one row with end dummies, in a p-tap ring |
| `mirror_p_2to1` | `mirror` | the pfet_01v8 2:1 mirror, in an n-well with an n-tap ring |
| `mirror_n_two_outputs` | `mirror` | nfet_01v8 mirror with two 2:1 outputs |
| `quad_loop` | `quad` | the loop quad of squarer a (m1a, m2a, m3a and m4a of the sizing table), nfet_01v8 units of W = 1 um, L = 4 um, two each for M1 and M2 and four each for M3 and M4, common-centroid in one row |
| `fvf_x1`, `fvf_x2` | `fvf` | the feedback nfet (m5a, m6a) and the pfet drain feed (pf1a, pf2a) of the followers M1 and M2, with the follower left to the block. The feedback gate is tied to the follower's drain, and the level shift (m7a, m8a with its bias n7a, n8a) is not drawn |
| `fvf_x1_follower` | `fvf` | `fvf_x1` with the follower m1a drawn in, for use outside a squarer |
| `mirror_closure` | `mirror` | the closure diode mda of squarer a with its copy mca into h and the output copy moa |
| `mirror_inverter` | `mirror` | the output inverter, ni with its 2:1 copy nic, the input's drain on `in_drain` |
| `mirror_pull_x` | `mirror` | the pull half ndx of pin ix with its copies ndix, ndcx0 and ndcx1, the input's drain on `in_drain` |
| `mirror_pull_x_inversion` | `mirror` | the pfet diode mpnx of the inverted pull half with its copies mpcx0 and mpcx1, the input's drain on `in_drain` |
| `mirror_push_x_inversion` | `mirror` | the nfet diode mnpx of the inverted push half with its copies mncx0 and mncx1, the input's drain on `in_drain` |
| `mirror_reference` | `mirror` | the pfet reference mrp with the DC feeds pf1, pf2, pfh and pfd of both squarers, the input's drain on `in_drain` |

The instances are listed in `design/primitives.toml`. The cells from `quad_loop` on are drawn at exactly the sizes of the devices that they name in the multiplier's sizing table. An fvf cell holds its nfets in a p-tap ring and its pfets in an n-well with an n-tap ring, and joins the two on metal3. A mirror's input units are diode-connected over the gate, unless the sizing table closes the input through a cascode, in which case its drain is a port of its own. Units are placed common-centroid wherever at most one device has an odd unit count. With more odd counts the row is mirrored about its middle, and the group lists only the devices that then share the centre. For every cell the build also types out an xschem symbol into `build/xschem/symbols/`, which the testbenches under `xschem/` use. Each unit of a matched device is its own instance, named `DEVICE_K` (`m1_0`, `m1_1`) and dummies `dummy_K`, so that the GDS carries the names in property 61. Dummies have gate, source and drain tied to the ring.

## Benches

| bench | configuration | figure | measured by |
|---|---|---|---|
| `mirror` | `signoff/primitives.toml` | `mirror.ratio_error_pct` of the nfet and the pfet 2:1 mirror, 10 uA into the input, both drains at the input's voltage | `xschem/tb_mirror.sch`, with `lazcell.measure mirror` as its post script |
| `quad` | `signoff/primitives.toml` | `quad.loop_mismatch_mv` of `quad_loop`, VGS1 + VGS2 - VGS3 - VGS4 with each device diode-connected at 10 uA and its source grounded, over 40 mismatch samples | `xschem/tb_quad.sch`, with `lazcell.measure quad` |
| `fvf` | `signoff/primitives.toml` | `fvf.resistance_ohm` at the source node x1 of the follower M1 of `quad_loop` over `fvf_x1`, joined as in the squarer, with M1 at 2.5 uA, M5 at 7.5 uA and the gate of M1 at 1.0 V | `xschem/tb_fvf.sch`, with `lazcell.measure fvf`, which takes the small-signal conductances from two ac runs |

The primitives are extracted with wire resistance, so the drop along a mirror's source rail shows in its ratio.

## Multiplier schematic and benches

`xschem/multiplier.sch` holds the whole multiplier at the sizes of the sizing table, every unit its own instance named as the layout names it (`m3a_0`), with the ports vdd, vss, ix, iy, ib, out and the trim bits `trim_a0` to `trim_out10`. It and its symbol are typed out by `xschem/multiplier.py`. `make schematic` runs that script, netlists the block, writes the benches' node sets (`xschem/nodeset.py`) and types out the benches (`xschem/benches.py`); run it after `make analysis`.

| bench | configuration | conditions | figures |
|---|---|---|---|
| `dc` | `signoff/multiplier.toml` | IB 10 uA from a source on vdd, out held at vdd/2 through a 0 V ammeter, Ix and Iy from -5 to 5 uA in 1 uA steps | `nonlinearity_pct`, `gain` once per quadrant, `supply_ua`, `x_feedthrough_pct`, `y_feedthrough_pct`, `nonlinearity_untrimmed_pct` |
| `offset` | none yet (see `signoff/pending`) | the same bias, Ix = Iy = 0 | `offset_ua`, `offset_untrimmed_ua` |
| `ac` | `signoff/multiplier.toml` | the same bias, Ix = 0 with a small-signal current on ix, Iy = 5 uA, `ac dec 20 1k 10g` | `bandwidth_mhz`, `peaking_db` |
| `thd` | `signoff/multiplier.toml` | Ix a 5 uA-peak 1 MHz sine, Iy from the row's `iy_ua` (-5 and 5 uA), 64 points a period, eight periods recorded after two | `thd_pct` |
| `settle` | `signoff/multiplier.toml` | Ix = -5 uA with a 50 nA pulse of 2 ns 100 ns after the operating point, Iy from the row's `iy_ua` (-5, 0 and 5 uA for `settling`; -5 uA in 40 mismatch samples at ss_m40 for `settling_mismatch`), 2 us at steps of at most 0.2 ns, every trim code at zero | `iout_pp_na`, the peak-to-peak of Iout over the last 200 ns |
| `settle_trimmed` | none (see `signoff/pending`) | the settle bench's pulse and inputs, Ix = -5 uA and the row's `iy_ua` set after the trim search at 27 °C | `iout_pp_na` and the trim codes |

In every bench Ix and Iy come from ideal current sources at the pins, and the rows are measured with such sources: capacitance at a pin lowers the bandwidth and a finite source resistance moves the gain, each enough to fail its row at some corners (figures in `doc/multiplier.md`, Results).

Each bench but `settle` and `settle_trimmed` first measures the untrimmed block at the corner's temperature, then finds the trim codes at 27 °C with the trim search of `lazcell.search`, prints the codes, their range flags and both temperatures, and measures again at the corner's temperature. `lazcell.measure` is the post script of each (`dc`, `offset`, `ac`, `thd`, `settle`). The settle bench runs no search: its rows hold every trim code at zero, which at the nominal corners lies within a few steps of the search's codes. `settle_trimmed` finds the codes in the same way and then runs the settle bench's transient; its 40 searched runs at ss_m40 do not fit the CI budget, so no configuration names it and it was run once on its own (`doc/multiplier.md`, section Damping). The thd bench writes the linearized output current to a raw file, and `lazcell.measure thd` takes harmonics 2 to 9 from the FFT of exactly the eight recorded periods. The search takes its operating points as a few dc sweeps of one schedule source that drives the trim pins and the inputs, so that each point starts from the one before. Each run's log holds the search's analysis time between the lines `trim search starts` and `trim search ends`, and `make search-cost` (part of `make test`) prints the search's points times the time of one against the CI budget, from the dc runs of the last sign-off.

## Hand analysis

`make analysis` runs `lazcell.analysis`. It derives the squarer law with sympy, measures every unit device of the block at every corner with short ngspice runs, and checks the multiplier's topology and sizes against one ledger for each design hazard. It writes `design/multiplier/sizing.toml` and `doc/hand-analysis.md`, and exits non-zero while a ledger misses its target. `make build` never writes either file, and a test compares them with a fresh run. The report also holds the attempts that were run against the missed ledgers, each with every ledger's worst figure.

The squarers run at half scale with a class-AB input stage. The mismatch ledgers calibrate each matched unit size against the kit's Monte Carlo, draw every device's threshold and current factor, run the plan's trim search at 27 °C for each process and measure at every corner. They size the four trim DACs, which the supply and gate-area ledgers then count. The present sizing meets the body-effect, gain-over-temperature, dead-zone, loop and delay ledgers, and misses the headroom, inversion, square-law, linear-feedthrough, offset, nonlinearity-over-mismatch, pole, supply and gate-area ledgers. The loop ledger holds each loop alone at the ac bench's bias, so being met it does not show that the block settles: the follower and closure loops act together, and the settle bench judges that (see `doc/multiplier.md`, section Damping). The supply ledger counts the drawn DACs' gate lines and flip mirrors as well. The report gives the numbers, the device or node that sets each, and the attempts against the budget of the nonlinearity over mismatch, which does not close. Figures are compared with ngspice runs of the same devices by `tests/test_analysis.py` (the squarer law, the inverter node's pole, the delays of the two output paths) and with Monte Carlo runs by `tests/test_mismatch_sim.py` (the calibration on one mirror of each type, the untrimmed Iin error, and trimmed samples swept at ss_125).

## Layout checks

`make check-layout` reads the manifest of every cell of `signoff/primitives.toml` and checks two things that sign-off does not. The area-weighted gate centroids of the devices of each matched group must agree within 10 nm in x and y, and the tap, li1 and metal1 of each ring must each close around the rectangle that the ring guards. It prints `centroid mismatch` or `ring open` on a failure and the numbers of groups and rings it checked.

## Repository

| path | contents |
|---|---|
| `src/lazcell/` | the library: `geometry`, `magic`, `footprint`, `cell`, `primitives`, `checks`, `measure`, `search`, `symbol`, `analysis` |
| `design/` | the primitive instances to build, and the multiplier's sizing table |
| `signoff/` | the sign-off configurations, the copies of the locked limits, and `pending` |
| `tests/` | pytest tests, with `fixtures/` (files written by tools) and `faults/` (planted faults) |
| `xschem/` | the multiplier schematic and its generators, testbenches, and the xschem start-up file that finds the generated symbols |
| `doc/` | the design review table, the hand-analysis report and the multiplier's results |
| `build/` | everything built, never committed |
