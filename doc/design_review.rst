Design review
=============

The table below holds the findings of the design review of the plan (DR1 to DR17), of a second review that read the plan and its specification (R2-1 and R2-2) and of the later review rounds of the revised plan (DR18 to DR27), and the findings of the hand analysis and the schematic (HA-1 to HA-6), which changed the architecture. The review findings were written from reading the plan. Each row gives the failing case, the fix taken into the design or the reason for none, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row names the part, which stands in ``signoff/pending`` as an ``unbuilt`` row until the landing that builds it.

.. list-table:: Findings
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR1
     - high
     - The faults loop_device_widened and inverter_mirror_one_to_one edit the sizing table, but ``make build`` reran the analysis and overwrote the table, and ``quad`` took one size for all four devices. The layout stayed nominal, LVS failed on W, and spec never saw the fault.
     - ``make build`` reads the committed sizing table and never writes a committed file. Only ``make analysis`` writes the table, and a test compares it with a fresh run. ``quad`` takes W, L and a unit count for each of M1 to M4. Each patch edits the table and the schematic together.
     - ``quad`` takes W, L and units for each device, ``make build`` writes nothing outside ``build/``, and a test runs the hand analysis afresh and compares it with the committed sizing table and report. The two faults come with the multiplier (not built yet).
   * - DR2
     - high
     - M1 and M2 are loop devices and also the fvf followers. A squarer made of one quad and two whole fvf cells holds eight nfets where the schematic has six, so LVS fails.
     - In the squarer the fvf cells draw only the feedback and bias devices, and the followers stay in the quad. The fvf testbench joins a quad and an fvf as in the squarer.
     - LVS of the multiplier and the fvf testbench (neither built yet).
   * - DR3
     - high
     - A testbench netlisted with ``top_is_subckt`` and ``lvs_netlist`` is wrapped in a subcircuit, so the deck has an empty top level and prints no figure.
     - The LVS flags are used for block schematics only. Testbenches get the plain xschem netlist.
     - ``signoff sim`` of the multiplier's dc testbench on the schematic, which must print its figures (not built yet).
   * - DR4
     - medium
     - A ``post`` script that calls a bare ``python3`` runs the machine's interpreter, which lacks scipy and spicelib. A fault's copy that imports the original tree builds an unpatched layout.
     - Every command calls ``.venv/bin/python`` by a relative path. The package lives under ``src/``, which signoff puts first on the import path of a copy.
     - This landing. Every command in the Makefile and the signoff files calls ``.venv/bin/python`` by a relative path, the package is under ``src/``, and the faults quad_finger_moved and ring_segment_removed are caught, which cannot happen if a copy runs unpatched code.
   * - DR5
     - medium
     - The flow had no step for running each block's shortest testbench at the crossings (ss cold and ff hot at 1.62 V, and the passive corners set against the transistors).
     - ``make crossings`` runs them outside CI and writes the crossings report. A miss there becomes a row of the project's own configuration or a pending row.
     - ``make crossings`` and its report, before the corners count as closed (not built yet).
   * - DR6
     - high
     - A standing error of −0.1 uA in a squarer, whose output is a small difference of currents near IB, clips that output at zero for \|Iin\| < 2 uA. Iout(1, 1) then reads 0 and the nonlinearity reaches about 4 %. The offset row cannot see it, because both outputs clip at zero inputs.
     - The hand analysis states the sign and size of each squarer's standing error at every corner and at 3 sigma. Where it can go negative, both outputs get a standing current that cancels at ``out``. A stretch row holds the nonlinearity over 20 mismatch samples.
     - The dead-zone ledger of the hand analysis, met at every corner with a 1.5 uA standing current in each output. The nonlinearity rows come with the multiplier benches (not built yet).
   * - DR7
     - high
     - A configuration that names a layout or an OSDI file that is not built yet fails whole. A landing of the primitives then turns CI red, and a model that does not compile voids every row.
     - A cell keeps ``layout = ""`` until its layout is clean in DRC and LVS. ``signoff/bias.toml`` arrives with ``beta_bias``. OpenVAF runs in ``make model``, a target of its own, and the OSDI file is named only once the model compiles.
     - CI on this landing, where the multiplier has ``layout = ""``, there is no bias configuration, and no OSDI file is named. Later landings carry the same rule in their own CI runs.
   * - DR8
     - medium
     - ``make check-layout`` found no quad or ring in a GDS whose instance names were lost, and passed.
     - Each generator writes a manifest of its matched groups and rings. The check fails on anything listed that it cannot find in the GDS and prints how many groups and rings it checked.
     - This landing. The check's tests, in which a GDS with property 61 stripped fails and a missing manifest fails, and the faults quad_finger_moved and ring_segment_removed.
   * - DR9
     - medium
     - The next release's rows in the pending list hold the first release back. The divider formula of the plan was wrong by a factor of 4.
     - The rows stay, because the pending list must hold every part of the plan that is not built, and their reasons name the next release. The divider is Ix²/(4·Iy), scaled by a 4:1 copy, and \|Ix\| < 2·Iy sets the range of the divisor.
     - The pending list that CI prints, which holds the next release's rows.
   * - DR10
     - high
     - Copies sized for 50 MHz at ss_125 that carry 10 uA on signal nodes have about 1.5 % error each. Two of them in a squarer, adding into M3 and M4 with one sign, give a 3 sigma offset of about 0.44 uA, which is over the offset row. Copies sized for offset instead put a pole near 5 MHz.
     - Currents of the order of IB that reach M3 and M4 with one sign, or reach ``out``, come from DC-only devices on one IB reference shared by both squarers. Fast copies carry currents of the order of IO. The hand analysis prints an offset ledger (sigma under 0.11 uA at ff_m40 and ss_m40) and a pole ledger (every pole at least 100 MHz at ss_125 and sf_125).
     - The offset and pole ledgers of the hand analysis, both missed with the present sizing (0.27 uA sigma at ff_m40, 11 MHz at the iy pin at ss_125). The offset and bandwidth rows come with the multiplier benches (not built yet).
   * - DR11
     - low
     - At 2 to 4 s for each ngspice run, CI was estimated at 70 minutes of one core.
     - None needed. The per-run figure does not hold for signoff, which takes about 0.2 s for an operating point of a small cell, so the 440 offset runs take about 2 minutes. The build is still incremental by content.
     - The run time of each configuration, which ``.ci/run`` prints.
   * - DR12
     - medium
     - A branch ledger at Ix = Iy = 5 uA came to about 170 uA, over the supply row.
     - The standing current of the ±Iin copies is the loops' own IB, and the DC-only sources replace branches rather than add them. The branch ledger must stay under 135 uA.
     - The branch ledger of the hand analysis, missed at 179.5 uA. The input stage alone draws 83 uA at Ix = 5 uA, Iy = -5 uA. The supply row comes with the dc bench (not built yet).
   * - DR13
     - medium
     - A ring around each of about 14 primitive instances, with separate n-wells, adds 400 to 700 um² and puts the block at 2200 to 2600 um², across the area limit.
     - Inside a block the primitives have no rings of their own. One p-tap ring holds the nfet arrays, and one n-well with an n-tap ring holds the pfets. The ringed versions stay in the primitives' sign-off.
     - The multiplier's area row, which comes with the multiplier layout (not built yet).
   * - DR14
     - medium
     - The only design loop was a whole sign-off of about 40 minutes, so an issue that needs several iterations does not fit in three hours.
     - ``make sim`` runs one testbench at one corner, and ``make layout-check`` runs only drc, lvs, pex and spec. One whole run closes an issue.
     - The ``make sim`` and ``make layout-check`` targets, built with the mirror bench and used in every later design issue.
   * - DR15
     - medium
     - A headroom check at IB misses the worst stack, at the edge of the grid, where M3 carries 22.5 uA and needs about 1.28 V of VGS at ss_m40.
     - The headroom ledger lists every stack at the edge of the grid with its saturation margins, at every corner.
     - The headroom ledger of the hand analysis at every corner, missed at sf_125 where the follower M2 is 0.23 V short of saturation at the edge of the grid.
   * - DR16
     - medium
     - A single nfet drawn with ``guard 0`` and no tap fails Magic's rule LU.2 (N-diff farther than 15 um from a P-tap). Unringed primitives then fail drc when signed off alone, and a block with one outer ring fails wherever it is wider than about 30 um.
     - A cell signed off on its own carries its ring. A block places rings or tap strips so that no diffusion lies farther than 15 um from a tap.
     - This landing. Drc of the ringed nfet quads in one and two rows and of the ringed pfet quad, and each primitive in ``signoff/primitives.toml`` carries its ring. Drc of the multiplier comes with its layout (not built yet).
   * - DR17
     - medium
     - A cell that holds only a tap ring fails the LVS of signoff with "the schematic holds no device", so a bare ring cell can never pass.
     - Rings are signed off inside the cells they guard. ``quad`` takes a device type, so a ringed pfet quad carries the n-tap ring from the first landing. The ring check covers closure of each ring.
     - This landing. LVS of the ringed nfet and pfet quads, and the ring check in ``make check-layout``.
   * - DR18
     - high
     - The error of a copy is gm·ΔVT, and gm goes with the square root of the mobility. An Iin error nulled at 27 °C therefore returns about 21 % larger at −40 °C and 19 % smaller at 125 °C. With an untrimmed sigma of 0.28 to 0.52 uA, the worst of 20 samples at ss_125 or ff_m40 still holds 2 to 4 % of nonlinearity after the trim, and a row run only at tt_27 cannot see it.
     - The mismatch ledger gives the residual of a trim made at 27 °C at −40 and 125 °C for every process, and the input path is sized so that the residual of the worst sample stays within 20 % of the row. The row for nonlinearity over mismatch names all eleven corners. Every bench prints the temperature at which it searched and the one at which it measured.
     - The trim residual and nonlinearity-over-mismatch ledgers of the hand analysis, which trim at 27 °C and measure at all eleven corners, and ``tests/test_mismatch_sim.py``, which trims four fixed-seed samples at 27 °C by the search and sweeps them at ss_125. The row nonlinearity_mismatch_all comes with the dc bench (not built yet).
   * - DR19
     - high
     - The error of a copy grows with its current, and a trim nulls only the constant part. In a class-AB stage with 1.7 uA quiescent, Ix = −5 uA drives one half of a pair to 0.5 uA and the other to 5.5 uA. The mean of the two currents injected into a squarer reaches ``out`` at full weight and leaves a term even in Ix of about 0.5 % of full scale for each sigma.
     - The mismatch ledger carries the error of each copy at zero input and at the edges of the grid, removes the part that a constant can null, and budgets what is left.
     - The trim residual ledger, which prints each copy's error at the grid's edges, and the nonlinearity-over-mismatch ledger over the whole grid. The row nonlinearity_mismatch_all comes with the dc bench (not built yet).
   * - DR20
     - high
     - A DAC that injects 2e into one input node moves Iin by e and the output of the squarer by e as well. The trims then add 0.4 to 0.7 uA of sigma at ``out``, the output trim runs out of range, and a DAC that sources current can push the output into the dead zone.
     - Every bit of an input DAC steers its current between the two input nodes of the squarer, so the current into the squarer is the same at every code. A DC-only sink from the shared reference removes the fixed half. Ranges are given as shifts of Iin, the error of each DAC at its extreme codes enters the offset and dead-zone ledgers, and ``trim_out`` is searched last.
     - The dead-zone ledger of the hand analysis, which carries each squarer's DACs at full code at 3 sigma, and the offset ledger, which measures with the codes and the DACs' own drift. The offset row with the trims in place comes with the offset bench (not built yet).
   * - DR21
     - high
     - With a range of ±1.6 uA and a step of 0.01 uA, the top bit of a DAC at L = 1 um has a sigma of about ten steps. A code computed from a few dc points with the nominal step then lands about 0.1 uA off, which is 2 % of full scale. A search with ``alterparam`` needs a ``reset`` for every code and can break the CI budget.
     - The DAC is sized for its integral error, either with the top bits matched to the rest within one step at 3 sigma or with unary upper segments. The search measures after each code and keeps the best, and it sets codes with ``alter`` on the trim sources. The box is estimated in the area ledger from the footprints, rings and tap strips.
     - The trims ledger of the hand analysis, which sizes each DAC with bits no larger than the bits below them plus one step at 3 sigma, and ``tests/test_budget.py``, which holds the gap rule, a bit error found by its measured weight, and targets just inside and past the range. The search in the benches and the run time of each configuration come with the dc bench (not built yet). The box estimate is part of the gate-area ledger.
   * - DR22
     - medium
     - Before any trim, the class-AB candidate drew 138 to 140 uA and the class-A candidate 147 to 149 uA, against a branch target of 135 uA. Steering DACs sized for ±4 sigma add 2 to 4 uA each, which takes class A over the 150 uA row.
     - The input stage is class AB. The branch ledger counts every DAC at full current, every reference branch and every standing current against a target that stays at 135 uA. The auxiliary branches run at the smallest fraction of IB that headroom and poles allow.
     - The branch ledger of the hand analysis, with every trim at full current. The supply row comes with the dc bench (not built yet).
   * - DR23
     - high
     - With two identical output paths, both squarers reach ``out`` with the same sign, so Iout goes as (Ix² + Iy²)/(2·IB) and holds no product term. An extra mirror in one path only is the delay mismatch that peaked by 6.4 dB.
     - The output paths are built as HA-4 gives, because the order of mirror nodes first proposed for this finding adds the squarers as well. The pole of path a's cascode is sized to match the inverter's, the inverter has a sizing entry of its own, and the poles and damping ledger prints the delay difference between the paths at all five processes.
     - The poles and damping ledger of the hand analysis, which prints the delay difference of the output paths. One ac run of the output paths at sf_125 and fs_125, the peaking row and the fault inverter_mirror_one_to_one come with the multiplier schematic and its ac bench (not built yet).
   * - DR24
     - high
     - A balance trim fed from the shared reference and added to an output path adds only a constant. A multiplying DAC on a signal node instead carries 0.3 nA steps and a capacitance that changes with the code, which breaks the delay match.
     - ``trim_bal`` adds a DAC current to the feeds of squarer b's M1 and M2, for a gain of about −ΔI/IB (10 nA for a step of 0.1 %), and the same current to the squarer's DC-only IB removal. Every node it touches is a DC node. The gain mismatch between the squarers is part of the mismatch ledger, and the range of the trim is set as a ratio at 4 sigma.
     - The untrimmed mismatch ledger, which prints the gain mismatch between the squarers, and the trims ledger, which sets the range of ``trim_bal`` at 4 sigma. The row nonlinearity_mismatch_all comes with the dc bench (not built yet).
   * - DR25
     - high
     - With four emulated trims, the core alone already reached 1.56 to 1.63 % in the worst of 20 samples, against a ceiling of 1.6 %. The worst of 220 runs lies near 2.8 sigma rather than 1.9, so the budget for nonlinearity over mismatch does not close on the plan's own figures.
     - Before any sizing, the row is set out as a budget in which the core's systematic error, the core's trimmed residual with drift, the input path and the DAC steps add up to 1.6 % at 2.8 sigma. The core's share is split into its systematic and random parts, and the larger is cut first. Spreads are calibrated as threshold and β terms at the sizes in use and checked against at least 40 samples. A row that analysis and three attempts show to be out of reach stands with its best figure.
     - The nonlinearity-over-mismatch ledger with its shares, the calibration checked against 48 samples of one mirror of each type, and the attempts of the hand-analysis report. The budget does not close, and the best attempt's figure stands in ``signoff/pending``.
   * - DR26
     - high
     - Half scale saves supply current, but after the 2:1 restore every uA of Iin error counts twice at ``out``, while copies at half current lose only 1/√2 of their sigma. This spends margin that the budget of DR25 does not have. Four DACs at 2 to 4 uA each take the candidates to 183 to 204 uA.
     - The ledgers of supply, mismatch and poles are solved as one. Current is saved first in branches that carry no signal and by drawing fewer copies from vdd. Half scale is used only where all three ledgers close at ss_125, sf_125 and ff_m40.
     - The branch ledger of the hand analysis with every trim at full current, its poles and damping ledger and its mismatch ledgers. The supply row comes with the dc bench (not built yet).
   * - DR27
     - medium
     - Nulling the x and y feedthrough slopes one after the other does not converge, because the slopes follow the sum and the difference of the two squarers' errors. With e_a = 0.3 uA and e_b = 0.1 uA the search ends at 0.1 and −0.1 uA, which is 2 % each. Measuring every code costs about 2,700 operating points for each run, or about 11 core-hours over 750 runs.
     - Each trim is searched against a figure that only it moves: the odd part along Ix = Iy for ``trim_a``, the odd part along Ix = −Iy for ``trim_b``, the even part for ``trim_bal`` and Iout(0, 0) for ``trim_out``. The weight of each bit is measured once, the code is computed from the weights, and the best of a few codes is kept, all at a fixed count of operating points. When the search lands, its run prints that count times the time of one operating point and sets it against the CI budget.
     - The hand analysis runs this search, each trim against its own figure with measured bit weights, and ``tests/test_budget.py`` holds each trim's figure against a hand calculation with the other figures unmoved. The search in the benches and its count of operating points come with the dc bench (not built yet).
   * - R2-1
     - high
     - Mismatch that shifts a squarer's Iin barely shows in the offset row but breaks the nonlinearity. A 1 % error on a 10 uA copy shifts Iin1 by 0.1 uA. The output moves by only 0.00025 uA at zero inputs, but by (10.1² − 10²)/40 ≈ 0.05 uA at Ix = Iy = 5 uA, which is 2 % of full scale. The error is linear in Ix + Iy, so the gain fit cannot absorb it. The binding nonlinearity row runs without mismatch, and the mismatch row is a stretch row at tt_27 only.
     - The hand analysis gets an Iin-shift ledger that gives the sigma of the shift and the nonlinearity it causes at every corner, before sizing. The multiplier configuration gets a binding row of the project's own that holds the nonlinearity within 2 % over mismatch samples at every corner.
     - The mismatch ledgers of the hand analysis, which replace the Iin-shift ledger and confirm the case: the untrimmed sigma of each Iin error is about 0.3 uA at ff_m40. The project's mismatch nonlinearity row is not built yet and is listed in ``signoff/pending``.
   * - R2-2
     - high
     - The startup row can pass a bias cell that never starts. If the beta multiplier stays in its zero-current state, IB sits at a leakage level that is also its final value, so settle_us reads about 1 us and passes. An operating point may still land on the live state, and the reference row then reads 10 uA.
     - The startup testbench starts from all nodes at 0 V and measures settling to within 5 % of the live operating-point IB at that corner. The run fails if IB never reaches that band.
     - The startup testbench of beta_bias (not built yet, listed in ``signoff/pending``).
   * - HA-1
     - high
     - In an up-down loop one follower shares its source node with a signal device, so that node swings by about half the loop overdrive. The follower then needs a feedback-device threshold above its own overdrive plus that swing plus the feedback overdrive. At sf_125 the follower M2 falls 0.23 V short of saturation at the edge of the grid.
     - None yet. The topology stays as the hand analysis states it, and the miss stays listed until the loop or its bias is changed.
     - The headroom ledger of the hand analysis, and the fvf testbench, whose resistance rises to 216 ohm at sf_125 as the follower nears the edge of saturation.
   * - HA-2
     - high
     - An input stage of simple mirrors needs a standing current in every copy, because Ix and Iy change sign. Eight copies and two inversions of 6 uA standing current draw 83 uA, so the block draws 179.5 uA at Ix = 5 uA, Iy = -5 uA, over the 150 uA row. The same copies shift Iin by 0.13 uA at one sigma.
     - None yet. The input stage is the part to redesign before the multiplier schematic.
     - The branch and input-shift ledgers of the hand analysis, both missed.
   * - HA-3
     - medium
     - Equation (16) of the paper gives a constant mobility term that cancels between the squarers. The first-order term derived from its own loop depends on Iin, vanishes at zero input and does not cancel, so it leaves a gain error and a cubic term in Iout.
     - The hand analysis keeps the derived term and states its size at the chosen sizing.
     - The derivation tests, which compare the derived term with a numerical solution of the loop.
   * - HA-4
     - high
     - The plan gives each output path one nfet and one pfet mirror node, in opposite order. Squarer b goes through a pfet copy into the 2:1 nfet inverter, and squarer a leaves from its nfet side into a 2:1 pfet return. Every mirror node turns the sign of its current, and a closure node of either type hands IO to ``out`` with the same sign. Two paths with the same number of nodes therefore add the squarers instead of subtracting them. The difference needs one more node in one path than in the other.
     - Both squarers close their loops through a pfet diode at d3. The output of squarer b goes through a pfet copy into the 2:1 nfet inverter, which sinks from ``out``. The output of squarer a is a pfet copy at twice the closure current, which sources into ``out`` through a pfet cascode whose pole is sized to match the inverter's. The inverter has a sizing entry of its own, so inverter_mirror_one_to_one changes the inverter alone. Taking squarer a's output from copies of its loop devices would put currents of the order of IB on a signal node, which the section Currents of the order of IB of the plan rules out.
     - The poles and damping ledger of the hand analysis, which prints the delay difference of the output paths, and the peaking row of the ac bench (not built yet).
   * - HA-5
     - high
     - The closure loop's gain rises as Iin falls, and near Ix = −5 uA the follower and closure loops resonated into an oscillation.
     - C3 at h makes h the closure loop's dominant pole.
     - The settling row.
   * - HA-6
     - high
     - With C3, device mismatch still left a growing ring at ss_m40 with Ix = Iy = −5 uA (samples 36 and 38).
     - A triode nfet in series with C1 and C2 puts a zero into each follower loop.
     - The settling_mismatch row.
