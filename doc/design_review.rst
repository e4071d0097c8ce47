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
     - A waveform pair in ``tests/cases`` read by both the phase reader and ``sinefit.py``, and a phase bench run at that point, in the phase bench step (not built yet).
   * - O2
     - At tt and 860 MHz (PMOS 3.7 um) the cascade took 8.01 mW with six stages and 13.39 mW with ten, roughly 1.34 mW per extra stage, for a gain in ``err_90`` of only about 0.74 degrees per stage (from -4.63 to -1.37).
     - high
     - Power is a hard limit inside ``size``. The sizing study trades stage count, widths and sigma against each other and chooses between the fallbacks.
     - ``tenphasor bench`` at tt and 860 MHz with 5, 6 and 10 stages, plus a 30-sample Monte Carlo at the widths chosen, in the sizing study step (not built yet).
   * - O3
     - We put 1 fF between neighbouring tracks in each of ten stages. Ordered ``S t0 t1 t3 t2 S`` the tracks gave -0.75 degrees, ordered ``S t1 t0 t2 t3 S`` they gave -4.84 degrees (beyond the 3 degree limit), and the same 1 fF to ground gave -1.40. All four nets kept the same total capacitance, so a check on total capacitance sees 0 percent.
     - high
     - Every pair of phase tracks is separated by a grounded shield. Our symmetry check limits the coupling between phase nets as well as the spread of their capacitance.
     - ``layout/corrector.tcl`` runs the four metal-3 phase tracks with a grounded shield between every pair and on both outer sides. The symmetry check on the extracted netlist (first tried on a case netlist with a planted 1 fF coupling) and the phase bench on the extracted corrector come in the generator layout step (not built yet).
   * - O4
     - Locked outputs print ``period_err_ppm`` values from 0.0013 to 0.0099, which the unit check of signoff treats as figures that have lost their prefix. The ``locked`` row would then fail at each grid point.
     - medium
     - ``period_err_ppm`` is listed under ``as_printed`` for the phase bench in ``signoff/quad_gen.toml``.
     - ``signoff run --only spec`` on the schematic generator, in the phase bench step (not built yet).
   * - O5
     - ``char`` read its node load from the sizing record, but ``size`` writes that record from ``char`` results, so without a record ``char`` could do nothing but exit 2. Given a committed record at L = 0.3 um, ``char -type L -w 1.0 -l 0.15`` would load its node with about 43 fF rather than about 21 fF and be off in fc by a factor of 2.
     - medium
     - ``char`` works out the node load from the options it is given and does not open the record.
     - Two tcltests of ``char``, one with no record and one that expects the same fc whether or not a record exists, in the char step (not built yet).
   * - L1
     - The model puts each corrector's quadrature pole at s = 2 pi fc ((aG - 1) + jG(a - b)), which crosses into the right half-plane for aG above 1. Even so, at six stages and f/fc = 1.4 the phasor error drops from 1.05 to 0.01 degrees when aG is raised from 0.8 to 1.3, favouring the stronger ring that lost lock at 470 MHz, and real inverters have G of 43 to 70 at the trip point (one corrector with inputs at VDD/2 oscillates at 609 MHz at ss, 1.62 V, 125 C and at 972 MHz at ff, 1.98 V, -40 C).
     - high
     - ``model`` reports the pole and flags unstable results, and ``char -corrector`` gives the free-running frequency. ``size`` rejects any candidate that does not lock at 0.9 x 470 MHz and 1.1 x 860 MHz at each grid point before ranking.
     - ``model-5.1`` in ``tests/model.test``, in which ``model -a 0.12 -G 10`` reports the unstable pole 0.2 +/- j0.847059 and marks its table as forced solutions. Recomputed with ``model -stages 6 -fratio 1.4``, the error is 0.54 degrees at aG = 0.8 and -0.02 degrees at aG = 1.3 (the review read 1.05 and 0.01), so the model still rewards the unstable ring. The run at 423 MHz at ff, 1.98 V, -40 C comes in the phase bench step (not built yet).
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
     - The 100-point comparison in the phase bench step (not built yet), then the signoff wall time in the closing note of every issue that touches the benches.
   * - L5
     - Each corner's own supply and temperature were overridden by the ``at`` grid, and the sigma rows only see spread around the mean. Thirty samples centred on -4.7 degrees with 0.9 degrees of spread therefore passed, and lock, settling and mean error went unchecked at 1.8 V, 27 C.
     - low
     - The corner list is the full written-out grid with tt, fs and sf at 1.8 V and 27 C added, which puts the error row at the nominal point. ``mc_locked`` and ``mc_settled`` apply to each Monte Carlo sample.
     - The locked corner list with tt, fs and sf at 1.8 V, 27 C and the ``mc_locked`` and ``mc_settled`` rows, which every ``signoff run`` evaluates. They stay pending until the phase bench step (not built yet).
   * - B1
     - At tt and 860 MHz (PMOS 3.7 um) six stages took 8.11 mW with no wiring, most of it crowbar current between inverters a quarter period apart, since switching the node capacitance accounts for only 0.67 mW per stage. Set A cannot be made smaller at a/b = 3.4 because set B already uses the narrowest NMOS of the kit, and with wiring and the output stage the total comes to about 8.8 to 9 mW.
     - high
     - The same as O2, with 1 mW of the power budget kept for wiring and the output stage.
     - The O2 runs, and a ``size`` test that must reject a candidate drawing 8.1 mW, in the sizing study step (not built yet).
   * - B2
     - Over supply and temperature the duty cycle spanned 42.5 to 49.6 percent at tt alone, and widening the PMOS shifted that 7-point range without narrowing it. Including fs and sf the range was 10.6 points (40.1 to 50.7 percent).
     - high
     - An output stage driven by rising edges alone (output k sets it and output k+2 resets it) ties duty to the 0/180 error. Its power and area are part of the budgets.
     - A schematic duty sweep over tt, fs and sf at both supplies, both temperatures and both band edges, ahead of any layout, in the phase bench step (not built yet).
   * - B3
     - Because of the [1, 1, -1, -1] input, nodes 1 and 3 do not have the same waveform shape as nodes 0 and 2, and the pulse-centre phases still differed from the sine fit by 0.34 to 3.1 degrees. One of those gaps, 1.94 degrees, came at tt, 1.98 V, -40 C and 470 MHz, where the error row passes.
     - high
     - Both methods now measure the output stage, which gives all four outputs one sharp rectangular shape. The 0.3 degree limit is unchanged.
     - ``sinefit.py`` on the schematic phase bench at tt, 1.98 V, -40 C and 470 MHz, in the phase bench step (not built yet).
   * - B4
     - Loading ``libs.tech/ngspice/sky130.lib.spice`` costs 24 s, where the combined library used by signoff loads in 5.6 s, and results from the two libraries are 3.3 percent apart in power and 0.3 degrees apart in ``err_90``.
     - low
     - The tool's corner header loads the combined library.
     - ``tenphasor bench`` compared with the ``spec/values.csv`` of signoff at tt, in the phase bench step (not built yet).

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
     - Phase bench step (not built yet). The case stands in the reason of the ``tenphasor:bench:phase`` pending row.
   * - R2
     - Every bench starts from the DC operating point, while in the receiver the correctors already free-run when the VCO starts. A ring driven near its lock limits can have more than one steady state. The runs started the cascade from running rings (inputs at VDD/2 and a current kick, rings at 680 MHz at tt, 954 MHz at ff 1.98 V -40 C and 786 MHz at fs 1.98 V 125 C) and from the alternating node pattern with uic. Every start ended locked within 0.03 degrees of the plain start, which is the step-size uncertainty at 200 points a period. The alternating pattern did not hold as a latch and free-ran within 20 ns, so no start from a held latch was simulated.
     - medium
     - The phase bench starts with the inputs at VDD/2 and the ring kicked into oscillation, then applies the sine and settles. The sizing screen also starts from the alternating node pattern.
     - Phase bench and sizing study steps (not built yet). The case stands in the reason of the ``tenphasor:bench:phase`` pending row.
