Design review
=============

The plan of ``tp_quad_gen`` was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through it by reading, by hand calculation and with schematic transients of the exploratory six-stage cascade, and the plan was fixed after their findings without easing any limit of the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - With ``lo0`` at 47.2 percent duty and ``lo90`` at 46.4 percent (tt, 1.8 V, 27 C, 470 MHz), the rising crossings gave an ``err_90`` of +1.43 degrees, while the sine fit read -0.04 and the pulse centres 0.00. The quadrature was right, yet ``fit_agreement`` (0.3 degrees) failed.
     - high
     - We take the phase of an output at the centre of its high pulse, halfway between its rising and its falling crossing.
     - ``phase-centred-duty`` in ``tests/phase.test`` feeds outputs of 45 and 55 percent duty, centred on their quarter periods, through the bench's own control script and ``sinefit.py``, and both read no error. At tt, 1.8 V, 27 C and 470 MHz the schematic generator gives ``err_90_deg`` -0.020 and a fit gap of 0.006 degrees (``runs/phase_grid_schematic.csv``).
   * - O2
     - At tt and 860 MHz (PMOS 3.7 um) the cascade took 8.01 mW with six stages and 13.39 mW with ten, roughly 1.34 mW per extra stage, for a gain in ``err_90`` of only about 0.74 degrees per stage (from -4.63 to -1.37).
     - high
     - Power is a hard limit inside ``size``. The sizing study trades stage count, widths and sigma against each other and chooses between the fallbacks.
     - ``tenphasor bench`` at tt and 860 MHz with 5, 6 and 10 stages, plus a 30-sample Monte Carlo at the widths chosen, in the sizing study step (not built yet).
   * - O3
     - We put 1 fF between neighbouring tracks in each of ten stages. Ordered ``S t0 t1 t3 t2 S`` the tracks gave -0.75 degrees, ordered ``S t1 t0 t2 t3 S`` they gave -4.84 degrees (beyond the 3 degree limit), and the same 1 fF to ground gave -1.40. All four nets kept the same total capacitance, so a check on total capacitance sees 0 percent.
     - high
     - Every pair of phase tracks is separated by a grounded shield. Our symmetry check limits the coupling between phase nets as well as the spread of their capacitance.
     - ``layout/corrector.tcl`` separates the tracks of different phases by grounded shields, with shields on both outer sides. ``tenphasor symmetry`` reads the extracted corrector in every ``signoff run`` and the rows ``phase_net_cap_diff`` and ``phase_net_coupling_diff`` hold the spread of ground capacitance and of coupling within each class of pairs at 0.45 fF. ``symmetry-3.1`` in ``tests/symmetry.test`` plants 1 fF between out0 and out2 alone and reads a coupling spread of 1.0000 fF with no spread of ground capacitance. The generator layout, where the order of the tracks into the output stages counts, is not drawn yet.
   * - O4
     - Locked outputs print ``period_err_ppm`` values from 0.0013 to 0.0099, which the unit check of signoff treats as figures that have lost their prefix. The ``locked`` row would then fail at each grid point.
     - medium
     - ``period_err_ppm`` is listed under ``as_printed`` for the phase bench in ``signoff/quad_gen.toml``.
     - Every ``signoff run`` in CI runs the phase bench on the schematic generator with ``period_err_ppm`` under ``as_printed``. Locked points print 0.2 to 20 ppm on the schematic, with a floor of about 0.5 ppm from the seven digits to which ngspice rounds each measured crossing.
   * - O5
     - ``char`` read its node load from the sizing record, but ``size`` writes that record from ``char`` results, so without a record ``char`` could do nothing but exit 2. Given a committed record at L = 0.3 um, ``char -type L -w 1.0 -l 0.15`` would load its node with about 43 fF rather than about 21 fF and be off in fc by a factor of 2.
     - medium
     - ``char`` works out the node load from the options it is given and does not open the record.
     - ``char-4.3`` in ``tests/char.test`` runs ``char -type L -w 1.0 -l 0.15`` in the project, in a folder with no record and in one whose record puts every set at L = 1.0 um, and expects the same output from all three. ``char-1.9`` expects ``char -sweep``, which does read the record, to stop with exit 2 when there is none.
   * - L1
     - The model puts each corrector's quadrature pole at s = 2 pi fc ((aG - 1) + jG(a - b)), which crosses into the right half-plane for aG above 1. Even so, at six stages and f/fc = 1.4 the phasor error drops from 1.05 to 0.01 degrees when aG is raised from 0.8 to 1.3, favouring the stronger ring that lost lock at 470 MHz, and real inverters have G of 43 to 70 at the trip point (one corrector with inputs at VDD/2 oscillates at 609 MHz at ss, 1.62 V, 125 C and at 972 MHz at ff, 1.98 V, -40 C).
     - high
     - ``model`` reports the pole and flags unstable results, and ``char -corrector`` gives the free-running frequency. ``size`` rejects any candidate that does not lock at 0.9 x 470 MHz and 1.1 x 860 MHz at each grid point before ranking.
     - ``model-5.1`` in ``tests/model.test``, in which ``model -a 0.12 -G 10`` reports the unstable pole 0.2 +/- j0.847059 and marks its table as forced solutions. Recomputed with ``model -stages 6 -fratio 1.4``, the error is 0.54 degrees at aG = 0.8 and -0.02 degrees at aG = 1.3 (the review read 1.05 and 0.01), so the model still rewards the unstable ring. The start record locks at 423 MHz at ff, 1.98 V, -40 C with 1.89 degrees of error (``runs/phase_l1_ff_1v98_m40c_423mhz.csv``). ``tenphasor char -sweep -record char_grid`` (``runs/char_grid.csv``) gives the start record's corrector a free-running frequency of 311 MHz at sf, 1.62 V, -40 C to 961 MHz at ff, 1.98 V, -40 C, so the band asks for lock from 0.49 to 2.77 times it, and its set-A and set-B inverters G of 29.5 to 57.1 at their trip points. The lock screen of ``size`` comes in the sizing study step (not built yet).
   * - L2
     - Narrowing a 1.43 um set-A NMOS to a quarter gives 0.3575 um, which no nfet_01v8 model bin accepts. Each faulted run aborted with "could not find a valid modelname", and signoff treats such a crash as a fault not caught.
     - high
     - A set-A inverter is built from four repeated units, each at least 0.42 um wide, and the fault patch keeps one unit.
     - The sizing record draws each set-A inverter as four repeated unit cells of 0.42 um NMOS, and the record reader rejects an NMOS under 0.42 um (``tests/record.test``). Simulating the patched copy comes with the faults in the generator layout step (not built yet).
   * - L3
     - A fault is judged only against an item that passes when the fault is absent, and the locked pending list allowed only ``tenphasor:`` rows, which signoff ignores. With the error row still unmet, CI would fail.
     - medium
     - ``quad_gen:faults:narrow_set_a``, ``quad_gen:faults:short_adjacent_phases`` and ``quad_gen:faults:spacing_cut`` are now allowed in the locked pending list.
     - Not exercised yet. ``spacing_cut``, the one fault built so far, breaks DRC, which passes, so it is judged in every CI run. signoff asks for a pending row to go while no ``[[fault]]`` entry stands under it, so the ``narrow_set_a`` row comes back with that fault in the generator layout step (not built yet).
   * - L4
     - With two cores, signoff runs a fault after the main checks and on a single core, so its grid points follow one another. At 30 s per run that adds 20 to 27 minutes to the 25 minutes of the main runs.
     - medium
     - A run on the extracted netlist is budgeted at 20 s. The phase bench work checks whether 100 points a period moves any figure by more than 0.05 degrees, and any issue that changes a bench records the wall time of a whole signoff run on this machine.
     - The comparison of 100 and 200 points a period at nine points (README, "Points a period"), then the signoff wall time in the closing note of every issue that touches the benches.
   * - L5
     - Each corner's own supply and temperature were overridden by the ``at`` grid, and the sigma rows only see spread around the mean. Thirty samples centred on -4.7 degrees with 0.9 degrees of spread therefore passed, and lock, settling and mean error went unchecked at 1.8 V, 27 C.
     - low
     - The corner list is the full written-out grid with tt, fs and sf at 1.8 V and 27 C added, which puts the error row at the nominal point. ``mc_locked`` and ``mc_settled`` apply to each Monte Carlo sample.
     - The locked corner list with tt, fs and sf at 1.8 V, 27 C and the ``mc_locked`` and ``mc_settled`` rows, which every ``signoff run`` evaluates. On the schematic every sample locks within 0.63 ppm and settles within 0.0031 degrees (``runs/phase_mc_schematic.csv``). The rows stay pending until the generator is laid out.
   * - B1
     - At tt and 860 MHz (PMOS 3.7 um) six stages took 8.11 mW with no wiring, most of it crowbar current between inverters a quarter period apart, since switching the node capacitance accounts for only 0.67 mW per stage. Set A cannot be made smaller at a/b = 3.4 because set B already uses the narrowest NMOS of the kit, and with wiring and the output stage the total comes to about 8.8 to 9 mW.
     - high
     - The same as O2, with 1 mW of the power budget kept for wiring and the output stage.
     - The O2 runs, and a ``size`` test that must reject a candidate drawing 8.1 mW, in the sizing study step (not built yet).
   * - B2
     - Over supply and temperature the duty cycle spanned 42.5 to 49.6 percent at tt alone, and widening the PMOS shifted that 7-point range without narrowing it. Including fs and sf the range was 10.6 points (40.1 to 50.7 percent).
     - high
     - An output stage driven by rising edges alone (output k sets it and output k+2 resets it) ties duty to the 0/180 error. Its power and area are part of the budgets.
     - The schematic sweep ``runs/phase_grid_schematic.csv`` with the output stages, 49.2 to 52.2 percent duty at all 69 points, where the start record alone gave 25.2 to 48.8 percent. The stage's own bench holds 49.7 to 51.6 percent at its six corners with equal pairs at 50, 40 and 30 percent (``runs/out_stage_equal.csv``), and the rows ``duty_low`` and ``duty_high`` now hold the schematic in every ``signoff run``.
   * - B3
     - Because of the [1, 1, -1, -1] input, nodes 1 and 3 do not have the same waveform shape as nodes 0 and 2, and the pulse-centre phases still differed from the sine fit by 0.34 to 3.1 degrees. One of those gaps, 1.94 degrees, came at tt, 1.98 V, -40 C and 470 MHz, where the error row passes.
     - high
     - Both methods now measure the output stage, which gives all four outputs one sharp rectangular shape. The 0.3 degree limit is unchanged.
     - ``sinefit.py`` runs after every phase bench run. With the output stages the fit agrees within 0.187 degrees at tt, 1.98 V, -40 C and 470 MHz (``runs/phase_b3_tt_1v98_m40c_470mhz.csv``), where the corrector outputs alone gave 0.15 degrees and up to 1.13 degrees over the grid. Over the grid (``runs/phase_grid_schematic.csv``) it misses 0.3 degrees at ss, 1.62 V, 125 C and 860 MHz, which does not lock, and at one locked point, ff, 1.98 V, -40 C, 470 MHz (0.420 degrees), where the start record's rising edges are 22.6 degrees off. At ss, 1.62 V, -40 C and 860 MHz, where ``lo90`` runs at half rate, the fit has no fundamental to fit and prints no figures, so signoff counts the row as not measured there. Those go with the sizing study.
   * - B4
     - Loading ``libs.tech/ngspice/sky130.lib.spice`` costs 24 s, where the combined library used by signoff loads in 5.6 s, and results from the two libraries are 3.3 percent apart in power and 0.3 degrees apart in ``err_90``.
     - low
     - The tool's corner header loads the combined library.
     - ``tenphasor bench`` and ``signoff sim`` at tt, 1.8 V, 27 C and 860 MHz give the same phase figures and power to the digits signoff prints (README, "Phase bench").

Second review
-------------

Cases raised by a second reading of the plan, with the runs made on them. The runs are schematic transients of the start sizing record, listed in ``runs/second_review_cases.csv``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A corrector ring that injection dominates but does not quench could leave a tone beside the input, such as 705 MHz beside 470 MHz, so that edges alternate by some degrees from one period to the next. Eight-period means of phase and period and the four-period settle figure all average it away, so every row would pass. The runs did not show it on the start record. The per-period spread stayed under 1e-8 degrees at tt, ff 1.98 V -40 C, ss 1.62 V 125 C and fs 1.98 V 125 C at both band edges, except at ss, 1.62 V, 125 C and 860 MHz, where the cascade did not lock at all (outputs near 662 to 684 MHz), which the ``locked`` row catches.
     - medium
     - The phase bench works out each signed error for every period of the window as well, and prints the largest spread (max minus min) as a figure, held by a project row at 0.2 degrees at every grid point and Monte Carlo sample.
     - ``spread_deg`` of the phase bench and the project's rows ``locked_spread`` and ``mc_locked_spread``. ``phase-spread`` and ``phase-spread-order`` in ``tests/phase.test`` read a +1/-1 degree pattern as a spread of 2 degrees with a mean of 0. On the schematic the spread stays under 0.090 degrees at every locked grid point and under 0.0031 degrees in the Monte Carlo.
   * - R2
     - Every bench starts from the DC operating point, while in the receiver the correctors already free-run when the VCO starts. A ring driven near its lock limits can have more than one steady state. The runs started the cascade from running rings (inputs at VDD/2 and a current kick, rings at 680 MHz at tt, 954 MHz at ff 1.98 V -40 C and 786 MHz at fs 1.98 V 125 C) and from the alternating node pattern with uic. Every start ended locked within 0.03 degrees of the plain start, which is the step-size uncertainty at 200 points a period. The alternating pattern did not hold as a latch and free-ran within 20 ns, so no start from a held latch was simulated.
     - medium
     - The phase bench starts with the inputs at VDD/2 and the ring kicked into oscillation, then applies the sine and settles. The sizing screen also starts from the alternating node pattern.
     - ``benches/phase.sp`` ramps the supply with ``uic``, kicks the rings with the inputs at VDD/2 and starts the sine 3 periods later, so no run solves an operating point. The 30 mismatch samples of ``runs/phase_mc_schematic.csv`` all finished. The alternating start of the sizing screen comes in the sizing study step (not built yet).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ff, 1.98 V, -40 C and 470 MHz the six-stage cascade of the second exploration had corrector outputs of 38.1 percent duty on 0 and 2 and 26.7 percent on 1 and 3. Their pulse centres were in quadrature within 1.0 degree, but their rising edges were 22.9 degrees off, so an output stage timed from rising edges alone would put ``lo90`` and ``lo270`` at +22.9 degrees.
     - high
     - The output stage keeps rising-edge timing, which is exact when both pairs have the same duty, after four pulse-centre stages failed on split pairs in exploration. The sizing study removes the split in the cascade, with the stage in its bench.
     - The output-stage bench ``benches/out_stage.sp`` with its rows ``out_stage_*`` in every ``signoff run``. With equal pairs the stages read at most 0.0011 degrees at their six corners and both band edges, and with 1-point and 10-point splits they read 1.776 to 1.809 and 17.76 to 17.98 degrees against 1.8 and 18 degrees worked out from the PWL edges (``runs/out_stage_equal.csv``, ``runs/out_stage_split.csv``). On the start record the grid with the stages shows the case itself, 22.6 degrees at ff, 1.98 V, -40 C and 470 MHz and 16.3 and 8.7 degrees at sf and tt, 1.98 V, -40 C (``runs/phase_grid_schematic.csv``). The pair-duty screen of the sizing study comes in that step (not built yet).
   * - T2
     - The first corrector extraction put 17.6 to 19.0 fF of wiring on each output. With wiring lumped on every node at ss, 1.62 V, 125 C and 860 MHz, the first stage of the start record ran at 853 MHz with 6 fF, 595 MHz with 9 fF, 483 MHz with 12 fF and at half the input rate with 15 fF, and later stages fed with clean quadrature lost lock between 12 and 14.5 fF. The 10 percent frequency margin of the lock screen is far smaller than the 40 percent of node capacitance that the wiring adds.
     - high
     - Every sizing is judged with its wiring, on the correctors extracted from their layout, and the first stage's injection and ring are searched again within the power.
     - ``tenphasor bench -extracted`` runs the phase bench with the correctors extracted by signoff into the command's own folder, and ``bench-9.1`` to ``bench-9.7`` in ``tests/bench.test`` refuse a missing or stale layout and a failed extraction. The start record locks at 67 of the 69 grid points on the schematic (``runs/phase_grid_schematic.csv``) and at 31 with its extracted correctors, which put 19.4 to 19.9 fF of wiring on each node (``runs/phase_grid_extracted.csv``). It loses lock at every corner but ff, 1.98 V, -40 C, mostly at 665 and 860 MHz, also at tt, 1.8 V, 27 C and 860 MHz (half rate on lo90), and at ss, 1.62 V at 470 MHz. With the lighter corrector layout, which puts 11.50 to 11.53 fF of wiring on each node of the committed cell, the start record locks at 52 of the 69 points (``runs/phase_grid_extracted.csv``), and still loses lock at 14 points at 860 MHz and at 3 at 665 MHz (ss and sf, 1.62 V). A sizing that locks with its wiring is the subject of the sizing study (not built yet).
   * - T3
     - The first corrector layout put both phases' injection units at the start of each row, so out0 and out2 ran further than out1 and out3, and in1 and in3 further than in0 and in2. Its extraction gave 19.04 and 19.07 fF on out0 and out2 against 17.63 and 17.59 fF, and 5.21 fF between out0 and out2 against 3.53 fF between out1 and out3, which gave -2.55 degrees at tt in the third review's simulation, about 0.65 degrees per fF.
     - medium
     - The corrector is drawn so that every phase sees the same devices and wires. Its four phase lanes lie in a shielded channel between the rows, and its set-A and set-B groups sit in two regions, the second a copy of the first shifted by one phase, with a twist of the lanes after each (README, "Layout"). All four inputs have one length and all four outputs another. ``tenphasor symmetry`` measures the spread of ground capacitance within the inputs and within the outputs, and the spread of coupling within each class of pairs that the phase rotation maps onto each other, against 0.45 fF each, so that the implied error stays under 0.3 degrees.
     - The rows ``phase_net_cap_diff`` and ``phase_net_coupling_diff`` in every ``signoff run``, on the netlist that signoff extracts. The corrector reads 0.0444 and 0.1928 fF, with 9.59 to 9.63 fF on the outputs (README, "Layout"); the first track layout read 0.3032 and 0.3155 fF. ``tests/symmetry.test`` covers 0.46 and 0.44 fF on different nets in both directions, a planted coupling, a missing net, a garbled line and unknown units, and compares the figures of the first layout's extraction (``tests/fixtures/tp_quad_corrector_first_layout.spice``) with a hand sum. ``layout-3.1`` to ``layout-3.5`` in ``tests/layout.test`` check the plan and the inverter columns. The phase bench on the extracted correctors is in T2.
   * - T4
     - The CI budget assumed 16 s a run for six schematic stages, but the exploratory runs took 47 to 56 s for 30 to 40 periods at 200 points a period. With 46 grid runs, 30 samples and 3 stretch runs on two cores and then 46 ``narrow_set_a`` runs on one core, that is 78 minutes at 55 s a run, and still 61 minutes at the shortest window.
     - medium
     - The phase bench runs 28 input periods (3 free-running, 16 settling, 8 measured and 1 for the last falling edges). It stepped at 100 points a period while the correctors drove the gates, and steps at 200 since the output stages came, whose sharper edges left up to 0.4 degrees of step noise in the per-period spread at 100. The deck solves with KLU and saves only the four gate voltages and the supply current. The run time of one run and of the whole signoff run are measured.
     - With the output stages one run takes 24.1 s of CPU time on one thread at tt, 1.8 V, 27 C and 860 MHz and 25.9 s at ff, 1.98 V, -40 C and 470 MHz, against 29.8 and 32.1 s before KLU and the short ``.save`` list (medians of 5 whole ngspice runs, each deck in turn under farm-bench), and 13.0 s before the stages at 100 points a period. That is still at or over the budget of 24 s. A whole ``signoff run`` took 390 s of wall time and 50.8 CPU-minutes (user and system) on this 8-core machine, with 99 phase bench runs, 96 output-stage runs and one layout fault, against the budget of 15 minutes on 8 cores. Ten settling periods in place of 16 left sf, 1.62 V, -40 C unlocked at 665 and 860 MHz (``runs/phase_grid_settle_10.csv``), so the bench keeps 16. The comparisons of 100, 200 and 400 points are in the README ("Points a period"). The run time goes with the sizing study (fewer stages) and with the extracted generator, whose layout is not built yet.

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The four-inverter chain of the four-stage candidate sat at 190 to 210 degrees at ss, 1.62 V, 860 MHz. Beyond about 150 degrees the first corrector's input is mostly the reverse sequence, which the ring cannot follow, so the chain must stay between 45 and 150 degrees over the grid and under 180 degrees at 1.1 x 860 MHz.
     - high
     - The chain has two inverters, and the record reader refuses an odd count. The phase bench prints ``chain_min_deg`` and ``chain_max_deg``, the least and largest of the rising and falling delays of ``in1`` after ``clkp`` and of ``in3`` after ``clkn``, at every point of a design with a chain, so the window is measured wherever the grid runs.
     - The ``chain-*`` tests in ``tests/phase.test`` cover hand delays, both orders, a delay near 150 degrees and a swapped edge, and ``bench-11.1`` holds the figures of the transistor chain to ngspice's own ``meas`` on one rising and one falling edge, within 0.3 degrees, where they differ by about 18 degrees. On the drawn cells the four-stage design's chain spans 28.5 to 115.8 degrees over the grid (122.5 at 946 MHz), and the slower chain of its second change 39.0 to 145.2 (156.0 at 946 MHz). The upper bounds hold and the lower one does not, at fast silicon, 1.98 V and 470 MHz (README, "Four-stage design on its drawn cells").
   * - C2
     - The chain's first inverter slices the 0.6 V sine, so its trip-point offset is phase, about 2.6 degrees an edge at 0.42/0.15 um, and the cascade divides it only in part. Slicers sized for matching (1.0/2.0 um at L 0.3, 1.5/3.0 um at L 0.5) did not lower the 10-sample sigma and lost lock at ss and sf, 1.62 V, -40 C, 860 MHz.
     - medium
     - The slicer stays small (0.42 um NMOS in the design and in each change), and sigma is judged on the 30 samples of the specification.
     - Thirty samples at tt and 860 MHz on the drawn cells, chain included: sigmas of 0.994, 0.162 and 0.986 degrees for the four-stage design (``runs/four_stage_mc_extracted.csv``) and 0.967, 0.157 and 0.957 for its second change (``runs/four_stage_change2_mc.csv``), every sample locked.

   * - C3
     - In a cascade ``out k`` of one corrector and ``in k`` of the next are one net. The first track layout read 0.30 fF on ``cap_diff_ff`` and 0.32 fF on ``couple_diff_ff``, both under 0.45, while its nodes carried 19.42, 19.93, 19.51 and 19.93 fF, a spread of 0.51 fF, because phases 1 and 3 were heavier on both sides. The spread of a node can reach the sum of the two.
     - high
     - ``tenphasor symmetry`` also prints each node, ``out k`` plus ``in k`` of the same cell as for a cell abutting its own copy, and ``node_diff_ff``, the largest difference between the four. The project row ``phase_node_cap_diff`` holds it at 0.45 fF on ``tp_quad_corrector``.
     - ``symmetry-6.1`` and ``symmetry-6.2`` in ``tests/symmetry.test`` spread the inputs and the outputs by 0.3 fF each, in the same direction (node spread 0.6000 while ``cap_diff_ff`` reads 0.3000) and opposed (0.0000). ``symmetry-6.3`` to ``6.8`` cover 0.46 and 0.44 fF, both orders and a hand sum of one node. The committed corrector reads 0.0315 fF in every ``signoff run``, and the five sizings of ``runs/corrector_nodes.csv`` read 0.0167 to 0.0315 fF.
   * - C4
     - The track layout put 14 to 21 fF of wiring on each node between two cells, against 15 fF lumped, and its fallback unit order for counts other than 4, 1 and 3 gave coupling spreads of 0.72 to 1.35 fF. Drawn and extracted, every candidate found with lumped wiring lost lock at ss and sf, 1.62 V, 860 MHz. The four-stage candidate locked at all 69 points only with every extracted capacitance scaled to 0.8, or to 0.9 with the two-inverter chain.
     - high
     - The corrector is redrawn for less wiring by a rule that holds for any unit counts. Each inverter is one multi-finger device pair with shared diffusion in place of separate unit cells, so a node has four drain stubs and four gate stubs instead of 24 stubs. The phase lanes run on metal 2 in a channel between the rows, at 0.70 um pitch with a grounded shield between phases, and the stubs drop to them on metal 1 without passing over the other row.
     - ``tclsh layout/corrector_nodes.tcl`` draws, checks (drc through signoff), extracts and measures the five sizings of the sizing study (``runs/corrector_nodes.csv``): each node carries 0.58 to 0.65 of the largest ground capacitance and 0.55 to 0.63 of the largest total of the track layout at the same sizing, and all three symmetry figures stay at 0.2203 fF or less. ``-counts`` does the same for set A at 2 to 4 units, set B at 1 to 2 and set C at 2 to 4 (``runs/corrector_counts.csv``). With the committed record the extracted correctors lock at 52 of the 69 grid points, against 31 before (``runs/phase_grid_extracted.csv``). On these cells, with per-stage corrector cells and the chain drawn too, the four-stage design locks at 68 of the 69 points and at every point at 1.62 V and 860 MHz (``runs/four_stage_grid_extracted.csv``), and its second change at all 69 (``runs/four_stage_change2_grid.csv``).

Review of the lighter corrector layout
--------------------------------------

The redrawn corrector (C4) was given, with the requirements, to a reviewer who had no part in it, who worked cases on scratch copies of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - signoff extracts the corrector with capacitance only (``parasitics`` is left at ``"c"``), so no wiring or contact resistance reaches the benches. With ``parasitics = "rc"`` on ``tp_quad_corrector`` the capacitances stay the same and 2082 resistors are added, about 300 ohm from each NMOS source and 450 ohm from each PMOS source to its pin, and 400 to 770 ohm from device terminals to the output pins. The start record then loses lock at ff, 1.62 V, 125 C and fs, 1.98 V, 125 C at 860 MHz, which lock with capacitance only (0.17 and 0.90 degrees), and still loses it at ff, 1.62 V, 125 C with the supply resistors shorted.
     - high
     - Not fixed here. The lock and error rows are judged on a C-only extraction, which the run-time budget assumed. The sizing study must judge its candidates with resistance as well and decide whether signoff extracts the corrector with ``"rc"``, and the layout can cut series resistance on the gate bars and source straps.
     - Not covered yet: the sizing study (not built yet).
   * - W2
     - The record accepts any gate length, but the unit cells put their metal-1 straps and pads at fixed places, so at L 0.80 and 1.0 ``tp_inv_l``, ``tp_inv_s`` and ``tp_inv_c`` failed m1.2 in KLayout and met1.2 in Magic. The layout before this change failed the same way.
     - medium
     - A gate longer than 0.30 um widens the unit cell by the difference and moves its straps and pads with the contacts.
     - DRC and LVS through signoff on scratch records with every set at L 0.15, 0.30, 0.70, 0.80 and 1.00 all passed; these one-off runs are not kept in ``runs/``.
   * - W3
     - A record whose set C equals set A or set B draws no ``tp_inv_c``, while ``signoff/quad_gen.toml`` lists it, so DRC stops on the missing ``build/gds/tp_inv_c.gds`` (for example all three sets at one unit, L 0.15, 0.42/0.42).
     - low
     - Not fixed here. The cell list of the configuration follows the committed record.
     - Not covered yet.
   * - W4
     - Phases k and k + 2 are equal only within a region, whose two edges face different neighbours. With one unit in every set the half turn moves 1.65 um off the middle, and the spreads read 0.097, 0.236 and 0.124 fF against at most 0.048, 0.205 and 0.059 fF over the counts of the sizing study.
     - low
     - The README says which phases are equal by construction. ``corrector_nodes.tcl -counts`` also runs one and eight units in every set.
     - ``runs/corrector_counts.csv`` (rows ``a1_b1_c1`` and ``a8_b8_c8``), all under 0.45 fF.
   * - W5
     - The track-layout figures of stages 1 to 3 in the README's sizing table come from layouts that failed DRC (licon.8 at L 0.20).
     - low
     - The README says so.
     - README, "Sizings and unit counts".

