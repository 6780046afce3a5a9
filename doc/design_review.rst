Design review
=============

The table below holds the findings of the design review of the plan (DR1 to DR17) and of a second review that read the plan and its specification (R2-1 and R2-2), and the findings of the hand analysis (HA-1 to HA-3), which changed the architecture. The first two sets were written from reading the plan. Each row gives the failing case, the fix taken into the design or the reason for none, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row names the part, which stands in ``signoff/pending`` as an ``unbuilt`` row until the landing that builds it.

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
   * - R2-1
     - high
     - Mismatch that shifts a squarer's Iin barely shows in the offset row but breaks the nonlinearity. A 1 % error on a 10 uA copy shifts Iin1 by 0.1 uA. The output moves by only 0.00025 uA at zero inputs, but by (10.1² − 10²)/40 ≈ 0.05 uA at Ix = Iy = 5 uA, which is 2 % of full scale. The error is linear in Ix + Iy, so the gain fit cannot absorb it. The binding nonlinearity row runs without mismatch, and the mismatch row is a stretch row at tt_27 only.
     - The hand analysis gets an Iin-shift ledger that gives the sigma of the shift and the nonlinearity it causes at every corner, before sizing. The multiplier configuration gets a binding row of the project's own that holds the nonlinearity within 2 % over mismatch samples at every corner.
     - The Iin-shift ledger of the hand analysis, which predicts 8 % at 3 sigma at ff_m40 and so confirms the case. The project's mismatch nonlinearity row is not built yet and is listed in ``signoff/pending``.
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
