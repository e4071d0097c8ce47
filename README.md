# tenphasor

tenphasor is a Tcl 8.6 tool that sizes, lays out and characterises open-loop
quadrature LO generators on SKY130, built as cascades of inverter phase
correctors. It also carries the first generator it delivers, `tp_quad_gen`,
which takes the differential output of a VCO at 470 to 860 MHz and gives the
four LO phases (0, 90, 180 and 270 degrees) that drive a four-switch passive
mixer quad. `clkp` and `clkn` must carry a differential sine of 0.6 V peak on
each side around VDD/2, through 50 ohm on each input, as in the phase bench;
a smaller swing was seen to lose lock (0.3 V peak at tt, 1.8 V, 27 C and
665 MHz with the extracted correctors, on a copy of the phase bench not kept
in `runs/`).

Every size comes from one sizing record, `design/quad_gen.tcl`. The netlists
in `cells/` and the Magic layouts are generated from it, and the committed
netlists are held equal to freshly generated ones at sign-off.

## Set-up

| command | does |
| --- | --- |
| `make signoff` | builds every netlist and layout from source and signs them off |
| `make test` | runs the project's own tests and ends with `N passed, N failed` |

`make` alone builds the netlists into `build/cells/` and the layouts into
`build/mag/` and `build/gds/`.

## Tools

| tool | used for |
| --- | --- |
| tclsh 8.6 with tcllib | the tool itself and its tests |
| Magic | layout, from the PDK's device generators |
| netgen, KLayout | LVS and the PDK's DRC deck, run by `signoff` |
| ngspice | simulation of the benches |
| `signoff` | the sign-off command |
| the sky130A PDK under `PDK_ROOT` | models, rules and Magic set-up |

`signoff` is the machine's sign-off command (`signoff help`). It runs DRC
(the PDK's KLayout deck and Magic's full rules), LVS, parasitic extraction,
the benches on the extracted netlists over the specification's corners, the
faults and the rebuilt views. Only a last line of `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Specification

The specification is `signoff/quad_gen.limits.toml`, a locked copy that the
project never edits. `signoff/quad_gen.toml` includes it and adds the cells,
views and faults. Rows that are not met yet, and every part of the
specification that is not built yet, stand in `signoff/pending`, which CI
prints after each run.

## Sizing record

The record is a Tcl script that tenphasor evaluates in a safe interpreter.
It returns a dict with the stages of the cascade, an optional pre-delay
chain and the output stage. Each stage is a corrector sizing, with the
units, length and widths (um) of its three inverter sets. The committed
record repeats one sizing six times:

```tcl
set stage {
    set_a {units 4 l 0.30 wn 0.42 wp 0.84}
    set_b {units 1 l 0.30 wn 0.49 wp 0.98}
    set_c {units 3 l 0.40 wn 0.48 wp 0.96}
}
dict create stages [lrepeat 6 $stage] out_stage {...}
```

The chain is a list of inverters, `{wn 0.42 wp 1.26 l 0.19}` and so on, the
first being the slicer that sees the sine. Its two copies take `clkp` to
`in1` and `clkn` to `in3` of the first stage, a coarse quarter-period delay.
The reader refuses, with one line and exit status 2:

| case | limit |
| --- | --- |
| stage list | one to eight sizings, each a dict of `set_a`, `set_b`, `set_c` |
| units of a set | 1 to 8 |
| length, NMOS and PMOS width | at least 0.15, 0.42 and 0.42 um |
| chain | an even count of inverters (an odd one inverts `in1` and skews rise against fall), widths at most 8 um |
| output stage widths | at most 8 um |

Stages of equal sizing share one corrector cell. With one sizing the cells
keep their names (`tp_quad_corrector`, and `tp_inv_l`, `tp_inv_s` and
`tp_inv_c` for the units of sets A, B and C). With several, the K-th
distinct sizing in cascade order is `tp_quad_corrector_K`, its unit cells
carry the same suffix, and a unit device already drawn for an earlier
corrector keeps that cell. `design/quad_gen_four_stage.tcl` shows it:

| stage | cell | set A | set B | set C |
| --- | --- | --- | --- | --- |
| 1 | `tp_quad_corrector_1` | `tp_inv_l_1` | `tp_inv_s_1` | `tp_inv_c_1` |
| 2 | `tp_quad_corrector_2` | `tp_inv_l_1` | `tp_inv_s_1` | `tp_inv_c_2` |
| 3 | `tp_quad_corrector_3` | `tp_inv_l_3` | `tp_inv_s_3` | `tp_inv_c_1` |
| 4 | `tp_quad_corrector_4` | `tp_inv_l_4` | `tp_inv_s_4` | `tp_inv_c_2` |

`size -emit` writes every unit cell, every corrector, `tp_pre_delay` when
the record has a chain, the output stage and the cascade, and holds each
corrector it writes to the edge table (`tclsh lib/tenphasor/topology.tcl
[-cells DIR] [-record FILE]` runs the same check on a folder).

## Commands

| command | state |
| --- | --- |
| `tenphasor model [-ab 3.4] [-G 10] [-a A] [-stages 1:6] [-fratio 1.0:4.0:0.05]` | phase error of the linear corrector model against f/fc |
| `tenphasor size -emit [-out DIR] [-record FILE]` | writes the netlists from the record |
| `tenphasor layout [-out DIR] [-record FILE]` | draws every cell in Magic into `build/` |
| `tenphasor bench [-bench phase] [-corner tt,...] [-vdd 1.8] [-temp 27] [-f 860e6,...] [-param "name=v,... ..."] [-mc N] [-seed 1] [-sweep] [-extracted] [-design FILE] [-stages] [-jobs N] [-points N] [-record NAME] [-keep DIR]` | the phase bench on the schematic generator, or with `-extracted` on the generator with its correctors extracted from their layout, or the output-stage bench, at one point, a Monte Carlo or a sweep, with `-stages` also the figures of every corrector stage |
| `tenphasor symmetry -netlist FILE [-cell NAME]` | capacitance of the phase nets of an extracted netlist to ground and to each other, and its spread, or of the two chains of a pre-delay cell |
| `tenphasor char -type L -w 1.0 [-wp 2.0] -l 0.15 [-cload 21f] [-corner ss] [-vdd 1.62] [-temp 125]` | gain, corner frequency and trip point of one inverter, checked against the hand calculation |
| `tenphasor char -corrector [-corner tt]` | free-running frequency of one committed corrector |
| `tenphasor char -sweep [-jobs N] [-record NAME]` | both inverter types of the record and the corrector at every locked corner |
| `size` (search), `drc`, `lvs`, `pex`, `sheet` | not built yet |

A bad option, range or record stops with one line and exit status 2 before
anything runs.

## Linear model

`tenphasor model` follows the signal-flow model of Section II-A of "Analysis
and Design of Open-Loop Multiphase Local-Oscillator Generator for Wireless
Applications". Each inverter is a single pole, h = -G/(1 + j f/fc), and a
corrector is the 4x4 matrix of equation 2. The table gives the phase error of
equation 6 after each stage count, from N Gaussian solves of equation 2 on the
input of equation 5. The same errors are worked out again from the closed
form of equation 13, and the command exits 1 if the two differ anywhere by
more than 1e-9 degrees.

Unless `-a` is given, a = 1/G (equation 16) and b = a/(a/b). The command
prints the quadrature pole, s/(2 pi fc) = (aG - 1) +/- jG(a - b). At a = 1/G
it sits on the imaginary axis, and above that the linear corrector is
unstable, so its phasor results are forced solutions that no circuit settles
to. A real inverter has G of 29 to 57 at its trip point (see "Inverter
characterisation"), so the transistor
corrector is a free-running ring and the model alone never decides a size.
Where the natural frequency f/fc = G(a - b) of a marginal model falls inside
`-fratio`, it gets a row of its own, which prints as singular.

The command then compares the paper's finding that four stages hold the error
flat for f/fc from 2.1 to 2.7. It lists every run of f/fc where the four-stage
error stays within 1 degree and searches aG from 0.005 to 10 for an a whose
run covers 2.1 to 2.7. The comparison is printed and never sets the exit
status. With the defaults (`tenphasor model -ab 3.4 -G 10 -stages 1:6
-fratio 1.0:4.0:0.05`, run on 2026-12-22) it gives:

| figure | value |
| --- | --- |
| largest difference between the two ways | 4.97e-14 degrees over 366 points |
| quadrature pole | 0 +/- j0.705882, marginal |
| four stages within 1 degree | f/fc 0.3754 to 1.3273, around the zero at the natural frequency |
| agreement with 2.1 to 2.7 | no |
| a that covers 2.1 to 2.7 | 0.18 to 0.1875 (aG 1.800 to 1.875), where the model is unstable |

So the published interval recomputes only with a strong ring whose linear
model has no steady state, and we do not use it as a pass mark.

## Inverter characterisation

`tenphasor char` gives the small-signal figures of the linear model for one
inverter at one corner. The deck (`spice/char_inverter.sp`) holds one
self-biased copy, whose input is tied to its output, to find the trip point.
The inverter under test gets its input held there by a source with an AC
magnitude of 1, and its output drives a load capacitor. An .op and an .ac
from 1 kHz to 100 GHz at 100 points a decade give the figures below.

| figure | meaning |
| --- | --- |
| `G` | gain magnitude at 1 kHz |
| `fc_mhz` | frequency where the gain has fallen to G/sqrt(2) |
| `trip_v` | input voltage at which the output equals the input |
| `wp_um` | PMOS width, twice the NMOS width unless `-wp` is given |
| `cload_ff` | load capacitance |
| `G_hand`, `fc_hand_mhz` | (gm_n + gm_p)/(gds_n + gds_p) and (gds_n + gds_p)/(2 pi C) from the .op values, with C the load plus the inverter's own output capacitance |
| `G_ratio`, `fc_ratio` | measured over hand-calculated |

A run exits 1 if G differs from its hand calculation by more than 10 percent
or fc by more than 20 percent, because then the bias point or the load is
wrong. The load is worked out from the options alone and never from the
sizing record. Unless `-cload` sets it, it is the gate capacitance of four
copies of the inverter (the two set-A gates, the set-B gate and the next
stage's set-C gate that a corrector node drives) and the drain capacitance
of three (the node's other drivers). Both come from the kit's .op values of
the self-biased copy: cgg and the three overlap capacitances for a gate, and
cdd, the gate-drain overlap and the drain junction for a drain. The type
(`L` for set A, `S` for set B) is printed and does not change the circuit.

The test `char-4.5` checks the trip point and the load a second way, at tt
with W = 1.0 um and L = 0.15 um: a DC sweep of one inverter in 0.1 mV steps,
and the AC current at 1 MHz into a node that carries four gates and three
drains of copies with every other terminal held at the trip point
(`tests/cases/char_second.sp`). When it was written both ways gave a trip
point of 0.87218 V, and the load read 18.45 fF against 18.63 fF from the .op
values.

`-corrector` runs `spice/char_corrector.sp`: one `tp_quad_corrector` of
`cells/` with its four inputs at VDD/2, loaded by a second corrector, started
from out0 and out3 low and out1 and out2 high. The frequency is taken over
10 periods of out0 after the first 10, with a 10 ps step, and the run is
long enough for that down to 200 MHz. A ring slower than that, or one that
stops, fails on its missing crossing. A 5 ps step moved the figure by 0.03
percent at ff, 1.98 V, -40 C. The test `char-4.4` compares the figure at tt
with a second run that counts the rising crossings of all four outputs over
60 ns (`tests/cases/free_run_count.sp`), and the two agreed within 0.4
percent when it was written.

`-sweep` runs set A as type L, set B as type S and the corrector at all 23
locked corners. On the start record (`tenphasor char -sweep -record
char_grid`, `runs/char_grid.csv`) it gave:

| figure | tt | least | greatest |
| --- | --- | --- | --- |
| G, type L | 48.5 | 30.0 at ff_1v98_125c | 57.1 at ss_1v98_m40c |
| fc, type L (MHz) | 19.2 | 1.19 at ss_1v62_m40c | 59.8 at ff_1v98_125c |
| G, type S | 46.4 | 29.5 at ff_1v98_125c | 54.8 at ss_1v98_m40c |
| fc, type S (MHz) | 19.8 | 1.34 at ss_1v62_m40c | 59.0 at ff_1v98_125c |
| free-running corrector (MHz) | 686 | 311 at sf_1v62_m40c | 961 at ff_1v98_m40c |

Measured and hand-calculated G agreed within 0.03 percent at every corner,
and fc within 2.5 percent, the measured fc being the lower. At ss, 1.62 V,
-40 C both devices sit below threshold at the trip point (type L: NMOS vgs
0.66 V against vth 0.73 V, PMOS 0.96 V against 1.02 V, from the kit's .op
values), so the small-signal fc there is a poor guide to the switching speed
of a ring.
The free-running range means that the band asks the first corrector to lock
from 0.49 to 2.77 times its own frequency. The earlier exploration, with
other sizes, saw 609 to 972 MHz.

## Phase bench

`benches/phase.sp` measures every binding row of the specification except
area. The generator `tp_quad_gen` is fed from `{vdd}` and driven by a
differential sine with a common mode of VDD/2 and 0.6 V peak on each side,
through 50 ohm on each input. Each output drives one switch of a passive
mixer quad (four nfet_01v8 at W = 24 um, L = 0.15 um), whose sources share an
RF node held at 0.4 V through 50 ohm and whose drains each see 2 pF. The
source and the quad have their own supplies, so `power_mw` is the block's
VDD alone.

No run solves a DC operating point, because mismatch samples of the cascade
stall in it. The supply ramps up in 1 ns with `uic`, a 100 ps differential
pulse kicks the rings while the inputs sit at VDD/2, and the sine starts
after 3 input periods. After 16 periods of settling the figures are taken
over a window of 8 periods, with a fixed step of 200 points a period.

The control script finds the crossings of each switch gate at VDD/2 with
`meas`. The phase of an output is the centre of its high pulse, halfway
between a rising and the next falling crossing, taken period by period
against `lo0`.

A mixer switch needs its gate near VDD while it conducts and near 0 while it
is off, so swing is read on the settled levels and not from peak to peak,
where the overshoot after an edge would count. For each gate the bench takes
the lowest voltage over the middle half of every high interval in the window
and the highest voltage over the middle half of every low interval (both
bounded by the crossings at VDD/2). `swing_min_pct` is the lowest of the four
differences, in percent of VDD. A gate going from 0.1 to 1.7 V at 1.8 V reads
88.9 percent, under the 90 percent row.

| figure | meaning |
| --- | --- |
| `err_90_deg`, `err_180_deg`, `err_270_deg` | mean signed error of lo90, lo180 and lo270 against lo0 over the window, positive when the output lags |
| `err_max_deg` | largest magnitude of the three |
| `duty_min_pct`, `duty_max_pct` | least and greatest duty cycle of the four outputs |
| `swing_min_pct` | smallest swing of a gate between its settled levels, in percent of VDD |
| `power_mw` | mean power drawn from the block's VDD over the window |
| `period_err_ppm` | largest deviation of an output's period from the input period, from its edge spacing and from its count of rising edges in the window |
| `settle_deg` | largest change of a mean error between the first and the last half of the window |
| `spread_deg` | largest max-minus-min of an output's per-period error over the window |
| `fit_err_90_deg` and so on, `fit_gap_deg` | the errors from a least-squares fit of the fundamental to each gate (`benches/sinefit.py`), and their largest gap to the crossing errors |

The control script and the mixer quad sit in `benches/crossings.inc` and
`benches/mixer_quad.inc`, which both benches include through `$ROOT` as
signoff reads it. An output with fewer than two rising crossings in the
window, or a run cut short, voids the run with an `Error:` line. An output
that stops or skips inside the window still prints its figures, and its
count of edges puts it far outside the `locked` row. A rise in the window
whose fall comes after the end of the run (an output at half rate) is left
out of the count, so such a run prints figures too. An output at half rate
has almost no fundamental at the input frequency, so for an output whose
fundamental is under 1 percent of VDD the sine fit prints no figures and one
line that says why. signoff then counts `fit_agreement` as not measured at
that point and judges the other rows on the crossing figures, and
`tenphasor bench` keeps the run with empty fit columns and that line as its
status in the record. The rows `locked_spread` and
`mc_locked_spread` of `signoff/quad_gen.toml` hold `spread_deg` to 0.2
degrees at every corner, band edge and Monte Carlo sample, so that a ring
held by the injection but not quenched by it cannot hide behind the
eight-period means. They extend `locked` and `mc_locked`, and like them
stand on the pending list: all four fail with the extracted correctors
(see "Extracted correctors").

`tenphasor bench` runs the same deck with ngspice, one thread a run, each in
its own folder under `build/runs/phase/PID/`, where PID is the command's
process (`build/runs/out_stage/` for `-bench out_stage`). Two commands
started together in one checkout therefore never share a folder, and each
command removes the folders of commands that have ended. It writes the
kit's combined library with the corner written out, as signoff does, takes
the kit's mismatch sections with `-mc`, and gives sample i the seed
`-seed` + i. `-corner`
takes a process with `-vdd` and `-temp`, or a corner name of the limits
file, which brings its own supply, temperature and res/cap corner, or a
comma-separated list of either. `-param "duty=50,40 split=0,10"` sets deck
parameters and runs every combination of them. `-points` sets the step in
points a period, and without it each deck keeps its own, as under signoff.
`-sweep` runs every locked corner at the locked frequencies (or at those of
`-f 470e6,665e6`) in a pool of `-jobs` one-thread runs, prints a line as each
point ends, then lists the points that do not lock (period error over the
`locked` row's limit) and the worst of every figure over the rest. `-record`
writes `runs/NAME.csv`, headed by the command line and the date, and `-keep`
copies the four gate voltages of a single run to `DIR/waves.txt`.

At tt, 1.8 V, 27 C and 860 MHz `tenphasor bench` and the schematic items of
a whole `signoff run` print the same figures to the last digit signoff shows
(`err_max_deg` 0.12970 degrees, `power_mw` 8.6696 mW, and Monte Carlo
sigmas of 0.7092, 0.1816 and 0.7052 degrees, `runs/phase_grid_schematic.csv`
and `runs/phase_mc_schematic.csv` against `spec/values.csv` of a whole `signoff run`).
One run there takes 24.1 s of CPU time on one thread, against 29.8 s
before the deck took KLU (`.option klu`) and saved only the four gate
voltages and the supply current (medians of 5 whole ngspice runs of each
deck, taken in turn by farm-bench on the schematic with the output stages
at 200 points a period, median ratio 0.81). At ff 1.98 V -40 C and 470 MHz
the same pair reads 25.9 and 32.1 s (ratio 0.78). Neither change moved any
figure of the grid or of the Monte Carlo in the digits recorded. Before the
output stages, at 100 points a period, a run took 13.0 s. A whole
`signoff run` takes 390 s of wall time and 50.8 CPU-minutes (user and
system) on this machine's 8 cores.

Ten settling periods in place of 16 would save a further fifth of the
steps, and at 65 of the 67 locked points of the grid they moved no phase
figure by more than 0.0023 degrees and no duty by more than 0.0005 points.
sf 1.62 V -40 C, the corner that locks slowest, had not settled by then: at
665 MHz it read 508 ppm and a per-period spread of 1.32 degrees against
53 ppm and 0.22 degrees with 16 periods, and at 860 MHz 180 ppm against
0.6 (`runs/phase_grid_settle_10.csv`, the same sweep with
`-param nsettle=10`). The bench therefore keeps 16.

### Chain phase

A generator can pass clkp and clkn each through a chain of two inverters
(`tp_pre_delay`) before the first corrector. The chain outputs are the nets
`in1` and `in3` of `tp_quad_gen`, and the first corrector then takes clkp,
in1, clkn and in3. The chain's phase must stay between 45 and 150 degrees
over the grid and under 180 degrees at 1.1 times 860 MHz, so the bench
measures it at every point. The deck parameter `chain` turns this on. It is
0 in `benches/phase.sp`, so signoff's runs save and print nothing of the
chain, and `tenphasor bench` sets it to 1 for a record with a chain. The
committed record has none, so the bench runs it with `chain` at 0.

With `chain` at 1 the deck also saves clkp, clkn, `xdut.in1` and `xdut.in3`
and prints six figures. Each edge of in1 in the window is measured from the
latest edge of clkp in the same direction before it, at VDD/2, and likewise
in3 from clkn. The delays are averaged over the window and never wrapped, so
a chain slower than one period reads over 360 degrees.

| figure | meaning |
| --- | --- |
| `chain_rise_in1_deg`, `chain_fall_in1_deg` | mean delay of the rising and the falling edges of in1 after those of clkp, in degrees of the input period |
| `chain_rise_in3_deg`, `chain_fall_in3_deg` | the same for in3 after clkn |
| `chain_min_deg`, `chain_max_deg` | least and largest of the four |

A chain net that does not cross VDD/2 in the window, or that the run does
not hold, stops the run with an `Error: phase bench:` line. `tenphasor bench`
fails a run that prints a chain figure with the chain off or misses one with
it on, and the worst of a sweep lists the least `chain_min_deg` and the
largest `chain_max_deg`. The tests `chain-*` in `tests/phase.test` run the
deck on a fake generator whose `in1` and `in3` are PWL sources.

### Stage figures

`-stages` also measures every corrector stage, whose outputs are the nets
`s1_0` to `sN_3` of `tp_quad_gen`. The bench writes `stages.inc` into each
run folder and includes it from `run.sp`, with the stage count from the
record as the deck parameter `stages`. The include saves the stage outputs
and writes them to `stage_waves.txt`, from just before the window to the end
of the run, and the window and the count to `stage_window.txt`. After the
sine fit, `benches/stages.py` prints for each stage K:

| figure | meaning |
| --- | --- |
| `stage_K_f_mhz` | mean frequency of the four outputs over the window, from their rising crossings at VDD/2 |
| `stage_K_period_err_ppm` | largest deviation of an output's period from the input period, from its edge spacing and from its count of rising edges, as for `period_err_ppm` |
| `stage_K_err_90_deg`, `stage_K_err_180_deg`, `stage_K_err_270_deg` | mean signed pulse-centre error of output k against output 0, as for the LO outputs |
| `stage_K_err_max_deg` | largest magnitude of the three |
| `stage_K_edge_err_max_deg` | largest magnitude of the same errors taken from rising edges, which the output stages follow |
| `stage_K_duty_split_pct` | mean duty of outputs 0 and 2 less that of outputs 1 and 3, the pair split that turns into rising-edge error |

The script exits 1 with one line on a missing or garbled file, a column that
is missing or beyond the stage count, or an output with fewer than two rising
crossings in the window, and the run then fails. signoff's runs never include
`stages.inc`. The outputs are read from the linearised waveforms, so their
crossings can differ from those of the deck's `meas` in the last digits.
Both post scripts read the window and wave files through
`benches/wavefiles.py`. Python finds it in the folder of the script, so it
must stay beside them.

On the committed record at tt, 1.8 V, 27 C and 860 MHz (`tenphasor bench
-corner tt -f 860e6 -stages`) every stage runs at 860 MHz with a period
error under 0.001 ppm, and the errors fall stage by stage.
`stage_K_err_180_deg` reads 0.000000 at every stage, because the cascade
and its differential input look the same half a period later with outputs k
and k + 2 swapped.

| stage | `err_90_deg`, `err_270_deg` | `err_max_deg` |
| --- | --- | --- |
| 1 | -15.0715 | 15.0715 |
| 2 | -3.7777 | 3.7777 |
| 3 | -1.2498 | 1.2498 |
| 4 | -0.4837 | 0.4837 |
| 5 | -0.1705 | 0.1705 |
| 6 | -0.0626 | 0.0626 |

The run took 27.4 s of wall time, against 22.7 and 25.5 s for two runs
without `-stages` on this shared machine, and the LO figures did not change.

### Points a period

Without the output stages the correctors drove the switch gates with edges
of about 350 ps, and 200 points a period moved no phase figure of a locked
point by more than 0.016 degrees against 100 (`runs/phase_points_200_*.csv`
against the first `runs/phase_grid_schematic.csv`, in git history). The
stages' edges take 40 to 130 ps, so we compared 100, 200 and 400 points a
period again at tt, ff 1.98 V -40 C, fs 1.98 V 125 C, tt 1.98 V -40 C, ss
1.62 V 125 C and sf 1.62 V -40 C, each at 470 and 860 MHz
(`runs/phase_points_stage_*.csv`). Against 400 points, over the 11 points
that lock:

| figure | largest change at 100 points | at 200 points |
| --- | --- | --- |
| `err_90_deg`, `err_270_deg` | 0.105 degrees (fs 1.98 V 125 C, 860 MHz) | 0.061 degrees (ff 1.98 V -40 C, 470 MHz) |
| duty | 0.079 points (tt 1.98 V -40 C, 860 MHz) | 0.023 points (ff 1.98 V -40 C, 860 MHz) |
| `fit_gap_deg` | 0.044 degrees (tt 1.98 V -40 C, 470 MHz) | 0.078 degrees (ff 1.98 V -40 C, 470 MHz) |
| `spread_deg` | 0.412 degrees (tt 1.98 V -40 C, 470 MHz) | 0.002 degrees (tt 1.98 V -40 C, 860 MHz) |
| `settle_deg` | 0.069 degrees (fs 1.98 V 125 C, 470 MHz) | 0.001 degrees (tt 1.98 V -40 C, 860 MHz) |

At 100 points the step falls on each crossing a little differently from
period to period, and that noise alone read as up to 0.4 degrees of
per-period spread at 470 MHz, twice the 0.2 degree limit of `locked_spread`,
where 400 points read 0.001. The phase bench therefore steps at 200 points a
period. Its largest phase change against 400 points, 0.061 degrees at ff
1.98 V -40 C and 470 MHz, is small against the 3 degree limit of
`quad_error_max`.

### Start record on the schematic

`runs/phase_grid_schematic.csv` holds the sweep of the committed record, six
correctors and the four output stages, over the 23 corners at 470, 665 and
860 MHz (`tenphasor bench -sweep -f 470e6,665e6,860e6 -jobs 6 -record
phase_grid_schematic`). The sweep without the output stages stays in git
history before this change.

| result | with the output stages | without them |
| --- | --- | --- |
| points not locked | 2 of 69, at 860 MHz: ss 1.62 V -40 C (half rate) and ss 1.62 V 125 C | 3 of 69, all at 860 MHz: ss 1.62 V -40 C, ss 1.62 V 125 C and sf 1.62 V -40 C |
| worst `err_max_deg` over the locked points | 22.6 degrees at ff 1.98 V -40 C, 470 MHz | 1.77 degrees at fs 1.98 V 125 C, 860 MHz |
| duty over all 69 points | 49.2 to 52.2 percent | 25.2 to 48.8 percent |
| lowest swing | 95.7 percent at sf 1.62 V -40 C, 860 MHz, between the settled levels | 90.8 percent, peak to peak |
| worst `fit_gap_deg` over the locked points | 0.420 degrees at ff 1.98 V -40 C, 470 MHz | 1.13 degrees there |
| worst `spread_deg` over the locked points | 0.219 degrees at sf 1.62 V -40 C, 665 MHz | 0.090 degrees |
| power at tt, 1.8 V, 27 C, 860 MHz | 8.67 mW | 7.89 mW |

The runs without the stages stepped at 100 points a period and those with
them at 200. The runs without the stages read swing from peak to peak, as
the bench did then, and with the stages that reading was 105.7 to 107.8
percent, because it counted the overshoot after each edge. Between the
settled levels the grid reads 95.7 to 99.9 percent, lowest at 1.62 V and
860 MHz, where the gates have the least time to settle. The output stages
read the rising-edge phase of the corrector outputs. The start record splits the duty of its pairs at fast, cold
corners and 470 MHz (for example 35 and 40 percent at sf 1.98 V -40 C
before the stages), so the errors there grow from about 1 degree on pulse
centres to 9 to 22 degrees on rising edges, which is the third review's case
T1 and the sizing study's to remove. The last corrector now drives the stage
inputs (about 8 fF from their gate areas) in place of a 50 fF switch gate, so its ring
runs faster. That locks sf 1.62 V -40 C at 860 MHz, but at 665 MHz the same
corner now holds its period only to 53 ppm with a per-period spread of 0.22
degrees. The fit misses its 0.3 degree row at one locked point, ff 1.98 V
-40 C at 470 MHz (0.420 degrees), where the rising edges are 22.6 degrees
off. At tt, 1.98 V, -40 C and 470 MHz, the sine-fit case of the first review
(B3), the fit agrees within 0.187 degrees
(`runs/phase_b3_tt_1v98_m40c_470mhz.csv`), where the error row reads 8.7
degrees.

The Monte Carlo at tt and 860 MHz (30 samples, seeds 1 to 30) gave sigmas of
0.709, 0.182 and 0.705 degrees for lo90, lo180 and lo270 with the stages
(`runs/phase_mc_schematic.csv`) and 0.742, 0.376 and 0.862 degrees without
them (`runs/phase_mc_schematic_no_stage.csv`), with every sample locked.
Without the stages the error is taken on the corrector's pulse centres and
with them on its rising edges, so the two sets weigh the corrector's own
mismatch differently, and the stages' own share is given below. At ff,
1.98 V, -40 C and 423 MHz, 0.9 times the lower band edge, the cascade without
the stages locks with 1.89 degrees of error
(`runs/phase_l1_ff_1v98_m40c_423mhz.csv`).

### Extracted correctors

The generator is not drawn yet, but its correctors and its chain are.
`-extracted` runs the phase bench with every corrector of the record and
`tp_pre_delay`, when the record has a chain, taken from their layouts, and
with the unit inverters, the output stages and `tp_quad_gen` from their
schematics. The command extracts once before any run starts, with `signoff
extract CONFIG CELL...`, into its own folder (`build/runs/phase/PID/extracted/`,
with the logs in `extract/` and `extract.log` beside it), and every run's
deck includes those netlists in place of the schematics. The extracted
cells are flat and keep Magic's wiring capacitances as they are. Nothing is
lumped by hand.

`-design FILE` runs another record than `design/quad_gen.tcl`. A record
`design/NAME.tcl` takes its netlists from `build/NAME/cells`, its layouts from
`build/NAME/gds` (`make design NAME=NAME` writes both) and its configuration
from `signoff/NAME.toml`. A record without a configuration of its own, such
as a change tried in a study, gets one written into the command's folder,
with the record's cells and the included limits, for its extraction only.

The command stops with one line and exit status 1, before any run, if a
layout is missing or older than the record, `lib/tenphasor/layout.tcl`,
`lib/tenphasor/record.tcl` or any `layout/*.tcl` (run `make layout`, or `make
design NAME=NAME`), if another record's netlists are missing or older than
the record or the emitter, if `signoff` is not on `PATH`, or if `signoff
extract` fails or writes no netlist, in which case its last line is passed
on. It never falls back to the schematic. `-extracted` works with `-sweep`,
`-mc`, `-param`, `-stages` and `-record`, whose CSV heading carries the
command line and so shows the flags. The output-stage bench holds no
corrector, so `-bench out_stage -extracted` is refused as a usage error.

The schematic grid and the grid with extracted correctors were both run at
470, 665 and 860 MHz over the 23 locked corners
(`tenphasor bench -sweep -f 470e6,665e6,860e6 -jobs 8 -record NAME`, with and
without `-extracted`; `runs/phase_grid_schematic.csv` and
`runs/phase_grid_extracted.csv`). The schematics of the cells are the same in
both, so the difference is the corrector's wiring, 11.50 to 11.53 fF on each
node between two correctors with the layout described under Layout. The
extracted grid was recorded again with that layout (`-jobs 6`). The start
record, which locks at 67 of the 69 points on the schematic, locks at 52
with its wiring, against 31 with the first track layout and its 19.4 to
19.9 fF a node:

| | schematic | extracted correctors |
| --- | --- | --- |
| locked points (`period_err_ppm` at most 100) | 67 of 69 | 52 of 69 (31 with the track layout) |
| unlocked points | 2, both at 860 MHz | 17: 14 at 860 MHz, at every corner but tt, ff, fs and sf at 1.98 V and ff at 1.62 V, 125 C, and ss 1.62 V at both temperatures and sf 1.62 V -40 C at 665 MHz |
| runs without fit figures | none | 1, at ss 1.62 V 125 C and 860 MHz, where lo180 has no fundamental |
| worst `err_max_deg` over the locked points | 22.57 at ff 1.98 V -40 C, 470 MHz | 2.00 at fs 1.98 V 125 C, 665 MHz |
| duty over the locked points (percent) | 49.21 to 52.21 | 49.88 to 51.51 |
| lowest swing over the locked points (percent) | 95.67 | 98.22 |

At the two points of the third review:

| figure | tt, schematic | tt, extracted | ss 1.62 V 125 C, schematic | ss 1.62 V 125 C, extracted |
| --- | --- | --- | --- | --- |
| `err_max_deg` | 0.1297 | 56.66 | 63.49 | 179.83 |
| `period_err_ppm` | 0.63 | 333333 | 333333 | 1001140 |
| duty (percent) | 50.94 to 50.94 | 51.05 to 52.06 | 50.33 to 52.21 | 49.76 to 51.83 |
| `swing_min_pct` | 98.36 | 98.67 | 96.75 | 99.73 |
| `power_mw` | 8.670 | 8.608 | 5.148 | 4.788 |
| `spread_deg` | 0.0031 | 97.74 | 120.4 | 0.286 |

These grids were run before `-stages` existed, so they do not show which
corrector of the cascade loses the lock first. At ff 1.98 V -40 C and 470 MHz, where the schematic's pair duties split and
its rising edges read 22.57 degrees, the extracted correctors lock with
1.90 degrees and duties of 50.32 to 50.35 percent.

The Monte Carlo at tt and 860 MHz with the extracted correctors (30 samples,
seeds 1 to 30, `runs/phase_mc_extracted.csv`) has every sample unlocked, at
142857 to 374724 ppm, as the nominal point is, so the Monte Carlo rows met
on the schematic fail after extraction.

### Four-stage design on its drawn cells

`design/quad_gen_four_stage.tcl` holds the design that the explorations
found: four correctors of their own sizing and a two-inverter chain on `in1`
and `in3`. It is drawn and checked beside the committed record, which it
will replace once the generator is drawn (`make design
NAME=quad_gen_four_stage`, then `signoff run signoff/quad_gen_four_stage.toml
--only drc,lvs,pex,spec`, whose whole-block rows fail there for want of a
phase bench).

| stage | cell | set A (units, Wn/Wp, L) | set B | set C | area (um2) | node to ground (fF) | `node_diff_ff` |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | `tp_quad_corrector_1` | 3, 0.42/0.84, 0.20 | 1, 0.42/0.84, 0.60 | 3, 0.48/0.96, 0.30 | 415.51 | 10.49 to 10.51 | 0.0167 |
| 2 | `tp_quad_corrector_2` | 3, 0.42/0.84, 0.20 | 1, 0.42/0.84, 0.60 | 2, 0.48/0.96, 0.35 | 394.78 | 9.89 to 9.91 | 0.0187 |
| 3 | `tp_quad_corrector_3` | 3, 0.42/1.26, 0.20 | 1, 0.42/0.84, 0.40 | 2, 0.48/0.96, 0.30 | 381.32 | 9.89 to 9.92 | 0.0237 |
| 4 | `tp_quad_corrector_4` | 4, 0.42/1.26, 0.33 | 1, 0.42/0.84, 0.50 | 3, 0.48/0.96, 0.35 | 452.79 | 11.93 to 11.96 | 0.0311 |

The chain is 0.42/1.26 um then 0.84/1.68 um, both at L 0.19 um, in
`tp_pre_delay` (65.68 um2, 4.63 by 13.10 um). Every cell passes signoff's
DRC, LVS and extraction. The correctors' `cap_diff_ff` read 0.0328 to
0.0446 fF and their `couple_diff_ff` 0.1961 to 0.2203 fF, and the two chains
extract alike (`chain_diff_ff` and `chain_total_diff_ff` 0.0000). The node
figures are those of each cell abutting its own copy.

On these cells, with the chain extracted too (`tenphasor bench -design
design/quad_gen_four_stage.tcl -extracted -sweep -f 470e6,665e6,860e6 -stages
-jobs 7 -record four_stage_grid_extracted`, 3 min on 7 cores), the design
locks at 68 of the 69 points, every point at 1.62 V and 860 MHz among them.

| figure | four-stage design | grid row |
| --- | --- | --- |
| locked points | 68 of 69, not ff 1.98 V 125 C at 470 MHz | all |
| worst `err_max_deg` over the locked points | 4.62 at sf 1.98 V -40 C, 470 MHz (next 1.93, 1.76 and 1.73, all at 470 MHz) | at most 3 |
| duty (percent) | 49.75 to 51.78 | 47 to 53 |
| lowest swing (percent) | 95.47 | at least 90 |
| power at tt, 1.8 V, 27 C, 860 MHz (mW) | 6.23 | at most 8 |
| chain phase (degrees) | 28.5 (ff 1.98 V -40 C, 470 MHz) to 115.8 (ss 1.62 V -40 C, 860 MHz) | 45 to 150 (fourth review, C1) |

Thirty mismatch samples at tt and 860 MHz (`-corner tt -f 860e6 -mc 30
-record four_stage_mc_extracted`) all lock, with sigmas of 0.994, 0.162 and
0.986 degrees for lo90, lo180 and lo270. At 946 MHz at ss and sf, 1.62 V the
chain reads at most 122.5 degrees and every point locks
(`runs/four_stage_946_extracted.csv`), and at 423 MHz at ff and fs, 1.98 V,
-40 C it reads down to 25.9 degrees (`runs/four_stage_423_extracted.csv`).

The stage figures name the stage that fails first. At ff 1.98 V 125 C and
470 MHz stages 1 and 2 lock and stage 3 runs at 666 MHz. At sf 1.98 V
-40 C and 470 MHz every stage locks and the pulse centres are within 1
degree after stage 4, but stage 1 leaves a pair-duty split of -6.2 points,
which stages 2 to 4 pass on at about -0.7 each (6.6, -4.2 and 3.1 points),
so the last rising edges, which the output stages take, are 4.7 degrees off.
Stage 2, whose set A has Wp = 2 Wn, passes the split on at -1.07.

Three changes were tried, each with the grid, the Monte Carlo and the stage
figures (`runs/four_stage_changeK_grid.csv` and `runs/four_stage_changeK_mc.csv`,
from `design/quad_gen_four_stage_changeK.tcl`):

| change | locked | worst `err_max_deg` | sigmas (degrees) | tt power (mW) | chain phase (degrees) |
| --- | --- | --- | --- | --- | --- |
| none | 68 of 69 | 4.62 | 0.994, 0.162, 0.986 | 6.23 | 28.5 to 115.8 |
| 1: stage 2 set A at 0.42/1.26 um and L 0.25 um | 69 | 2.46 at sf 1.98 V -40 C, 470 MHz | 0.955, 0.159, 0.946 | 6.29 | 28.5 to 115.8 |
| 2: change 1, chain 0.42/2.10 um then 1.00/1.26 um at L 0.28 um | 69 | 2.12 at fs 1.98 V -40 C, 470 MHz | 0.967, 0.157, 0.957 | 6.28 | 39.0 to 145.2 |
| 3: change 2 with a second copy of stage 3 before stage 4 | 68 of 69, not ff 1.98 V 125 C at 470 MHz | 0.98 | 0.866, 0.138, 0.854 | 7.72 | 39.0 to 145.2 |

Set A at Wp = 3 Wn in stage 2 cuts the split there (at sf 1.98 V -40 C
and 470 MHz it leaves 3.7 points after stage 2 and 1.7 after stage 4). At
L 0.20 um the same change made stage 2's ring so fast that it lost lock at
ff and fs, 1.98 V, 470 MHz, hence L 0.25 um. The slower chain of change 2
raises the chain phase on fast silicon at 470 MHz, and at 946 MHz it reads
at most 156.0 degrees (`runs/four_stage_change2_946.csv`, every point
locked), at 423 MHz at least 38.9 (`runs/four_stage_change2_423.csv`). Its
DRC, LVS, extraction and symmetry rows pass as those of the design do. The
fifth stage divides the remaining centre error, but its third stage, now
driving the lighter injection of another third stage, runs at 742 MHz at ff
1.98 V 125 C and 470 MHz, and it costs 1.4 mW.

We would commit change 2. It locks everywhere and meets the 3 degree row
with 0.88 degrees to spare, but not the 1.5 degree aim at two points, both
on fast silicon at 1.98 V and 470 MHz (2.12 at fs -40 C and 1.94 at ff 125 C),
where stage 1 leaves 27 degrees of centre error and the later stages divide
it by about 0.45 each. The chain window is not met either. The chain's rise
and fall delays part with the process and the temperature, the fall later
on sf and cold silicon and the rise later on fs and hot silicon (from 20
degrees one way to 35 the other in the design, from 21 to 54 in change 2),
and its delay in degrees grows with the frequency, so over the grid it
spans a ratio of about 3.7 against 3.33 for the window. The slowest chain
tried that stays under 150 degrees (change 2, 145.2 at ss 1.62 V 125 C and
860 MHz) reads 39.0 at fs 1.98 V 125 C and 470 MHz.

## Output stage

Each phase leaves the generator through its own `tp_out_stage`. Output k
rises with the rising edge of corrector output k and falls with the rising
edge of output k+2, so its duty is 50 percent by symmetry and its phase is
the rising-edge phase of the corrector. That is the pulse-centre phase only
when both pairs of corrector outputs (0/2 and 1/3) have the same duty.

| port | direction | connects to |
| --- | --- | --- |
| `phase` | in | corrector output k |
| `next` | in | corrector output k+1 |
| `pulse` | out | the `reset` of the stage two phases on |
| `reset` | in | the `pulse` of the stage two phases on |
| `out` | out | the LO pin, one mixer switch gate |
| `VDD`, `VSS` | supply | |

The stage works on pulses. Its NAND is low from the rising edge of its own
phase until the next phase rises, and while it is low it pulls the output up
through the driver PMOS. The stage two phases on inverts the same pulse and
pulls its own output down with it, so every output is set by its own pulse
and reset by the opposite one, and the two never overlap. A weak keeper (a
sense inverter and a hold inverter at L = 1 um) holds the output between
pulses. The window of the pulse comes from the next phase through a small
inverter rather than from a delayed copy of the phase, so it needs no delay
line. The stage is characterised for corrector duties of 30 to 50 percent,
and with longer phases it fails: at 60 percent, at ss, 1.62 V, -40 C and
860 MHz, the outputs of the extracted stage do not switch (`signoff sim
signoff/quad_gen.toml out_stage --corner ss_1v62_m40c --at f=860e6 --at
duty=55,60`; 55 percent still works). Edge detectors built from a delayed
copy lost their pulse on a 200 ps input ramp at ss and sf, 1.62 V, -40 C in
our first trials (not recorded), because the delayed copy fell before the
slow input crossed the NAND's threshold.

| part | devices | W (um), L 0.15 um unless given |
| --- | --- | --- |
| window | inverter on `next` | N 1.0, P 0.42 |
| pulse | NAND of `phase` and the window, the phase device next to the output | N 3.0 in series, P 2.0 |
| reset | inverter on `reset` | N 1.0, P 3.0 |
| drive | pull-up on the pulse, pull-down on the reset | P 4.5, N 3.0 |
| keeper | sense and hold inverters | N 0.42, P 0.42, hold at L 1.0 |

The set path has two inverting stages (the NAND and the driver PMOS) and the
reset path three (the NAND, the reset inverter and the driver NMOS), so the
reset would come late. The driver PMOS must also bring the switch gate close
to VDD within its quarter-period pulse, after which only the keeper holds
it. At P 3.5 um the extracted stage reached 89.0 percent of VDD between the
settled levels at sf, 1.62 V, -40 C and 860 MHz (signoff's extracted run,
with the 40 percent duty case), under the 90 percent row, and the rise went
on through the keeper for another 200 ps. At P 4.5 um it reads 93.4 percent
there (`signoff sim` on the extracted stage). A faster rise alone lengthens
the output pulse, so the reset inverter's PMOS grew from 2.0 to 3.0 um to
speed the reset path by about as much. The duty stays within 1.6 points of
50 percent at every corner of the stage's bench, and the four stages draw
0.037 mW more at tt. The pulse NMOS are wide
because the slow corrector edges turn their threshold mismatch into timing.
The window NMOS and the NAND PMOS end the pulse, and they must do it before
the opposite pulse starts a quarter period later. With minimum devices
there, the extracted stage at ss, 1.62 V, -40 C and 860 MHz ended its pulse
342 ps after the next phase rose, 52 ps into the opposite pulse, so the
driver fought itself and a 1 point split read 0.57 degrees off (signoff's
extracted run, rerun with probes on the stage's nodes). At the sizes above
the pulse ends 218 ps after the next phase, 72 ps before the opposite pulse,
and the same case reads within 0.11 degrees (`signoff sim` on the extracted
stage).

### Output-stage bench

`benches/out_stage.sp` drives four stages from PWL phases whose pulse centres
sit in exact quadrature, with 300 ps ramps, which is the slope of the last
corrector into the stages at tt, 860 MHz (250 ps from 10 to 90 percent), and
loads them with the mixer quad. Phases 0 and 2 run at `duty` percent and 1
and 3 at `duty - split`. With `held = 1` every output starts high with its
keeper, pulse and reset nodes the wrong way. The bench settles for 16
periods like the phase bench, steps at 400 points a period and prints the
same figures, plus `edge_err_deg` and `edge_gap_deg`. The first is the
rising-edge error of its own PWL phases, worked out from the deck's
parameters as half the split of a period (1.8 degrees for 45/44 and 18
degrees for 40/30), and the second is the largest difference of the three
errors from it. The rows `out_stage_*` of `signoff/quad_gen.toml` hold these figures at
tt, ff 1.98 V -40 C, ss 1.62 V 125 C, ss 1.62 V -40 C, fs 1.98 V 125 C and
sf 1.62 V -40 C, at 470 and 860 MHz, on the extracted stage.

| case (`runs/`) | worst over the six corners and both frequencies |
| --- | --- |
| equal pairs at 50, 40 and 30 percent (`out_stage_equal.csv`) | error 0.0011 degrees, duty 49.7 to 51.6 percent, swing 95.4 percent (ss 1.62 V -40 C, 860 MHz) |
| pairs at 45/44 and 40/39 (`out_stage_split.csv`) | error 1.776 to 1.809 degrees against 1.8 from the PWL edges, largest gap 0.024 degrees at sf 1.62 V -40 C, 860 MHz |
| pairs at 45/35 and 40/30 (`out_stage_split.csv`) | error 17.76 to 17.98 degrees against 18 from the PWL edges, largest gap 0.24 degrees at ss 1.62 V -40 C, 860 MHz |
| every output held high at the start (`out_stage_held.csv`) | the same figures as the plain start to the digits printed |
| 30 mismatch samples at tt, 860 MHz (`out_stage_mc.csv`) | sigma 0.337, 0.162 and 0.324 degrees for lo90, lo180 and lo270 |

No point misses. With a 10-point split the shorter odd pulses slow the
stage's rise a little at 1.62 V, -40 C and 860 MHz, so it reads up to 0.24
degrees less than the inputs' 18 degrees on the schematic and 0.56 on the
extracted stage (0.46 and 0.91 with the smaller driver). The `out_stage_split_large` row (40/30) therefore allows 1
degree and `out_stage_split_small` (45/44) 0.2 degrees. The four stages draw
0.887 mW at tt, 1.8 V, 27 C and 860 MHz with equal pairs at 50 percent,
counting the switch gates they charge, against a budget of 1 mW, and up to
1.17 mW at fs 1.98 V 125 C. Their own mismatch stays under the 0.5 degree
share that the budget gives them. lo180 sits lower because lo0 and lo180
share their two pulses.

The stage's output falls in about 40 ps, so the bench steps at 400 points
a period, twice as fine as the phase bench. At 100 points the steps fall
differently on the edges of the odd and even phases once the pairs are
split, and the 45/44 case read 0.10 degrees off on the schematic at ff 1.98
V -40 C, 470 MHz (the first `runs/out_stage_split.csv` in git history, with
the earlier window and pulse sizes), where 400 points read 0.002 degrees.
With equal pairs every edge falls on the same place in its step, so the
errors cancel at either step.

## Layout

Each unit inverter cell (`tp_inv_l`, `tp_inv_s`, `tp_inv_c`) is one NMOS and
one PMOS from Magic's sky130 generators, with a substrate tap under VSS and
a well tap under VDD. A gate shorter than 0.27 um gets a poly pad around its
contact, and a gate longer than 0.30 um widens the cell by the difference so
that the straps and pads keep their distance from the contacts. The unit cells are signed off on their own and stand for one unit
of the schematic.

### Corrector

The same generator draws every corrector cell of the record, one for each
distinct stage sizing (`tp_quad_corrector`, or `tp_quad_corrector_1` and on),
in one frame, so that cells of different sizings abut with their rails and
lanes continuous. The corrector does not place unit cells. Each of its 16
inverters is drawn as one device pair with as many fingers as the record
has units, so the four set-A units of an edge share their diffusion and
their wiring. LVS merges the fingers and the schematic's repeated units
alike. A device pair has its NMOS next to the channel and its PMOS outside,
a gate bar joining the fingers in the gap between them, a gate pad at one
end of the bar and a drain bar on metal 1 over the drain strips. Sources
reach the taps on local interconnect, so metal 1 over the NMOS is free for
the two stubs of the inverter, one from the gate pad and one from the first
drain.

The two rows face a channel on the centre line, which holds the four phase
lanes on metal 2 with grounded shields between them and the substrate-tap
rails as its outer shields. Stubs drop from the rows to the lanes on metal 1
and never pass over the other row. At the left edge the lanes hold:

| lane | height (um) |
| --- | --- |
| rail over the upper substrate tap (VSS) | 2.73 to 3.07 |
| phase 1 (`in1`) | 2.10 |
| shield | 1.40 |
| phase 0 (`in0`) | 0.70 |
| shield (VSS pin) | 0 |
| phase 2 (`in2`) | -0.70 |
| shield | -1.40 |
| phase 3 (`in3`) | -2.10 |
| rail over the lower substrate tap (VSS) | -3.07 to -2.73 |

Lanes are 0.14 um wide at a pitch of 0.70 um. The row frame is fixed for
NMOS up to 0.50 um and PMOS up to 1.30 um wide, so every sizing has the same
height, rails and lanes and correctors of different sizings abut.
`tenphasor layout` stops with exit status 2 on a record with a wider device.

From the left the cell has an injection section, two group regions each
followed by a twist, and the right edge:

- The injection section holds the four set-C inverters, phases 0 and 1 in
  the upper row and their mirror images, phases 2 and 3, in the lower one.
  The inverter of the phase on the outer lane is flipped, so that both gate
  pads face each other, and its drain bar runs on past both pads to its
  stub. Every input lane ends at the same place and every output lane
  starts at the same place. The outer inverter's gate bar and the inner
  inverter's drain bar run on as dummies for as long as the other side's
  extra wiring, less the difference in stub length between the two lanes.
- A group region holds, in the upper row, the set-A and set-B inverters
  that drive the phase on the upper inner lane, and in the lower row the
  group of the opposite phase, turned by a half turn about a point on the
  centre line. The half turn is chosen as near the middle as keeps every
  lower stub 0.40 um from every upper one. The two regions hold groups 0
  and 2, then 1 and 3.
- A twist moves every phase to the lane the phase before it had. The two
  outer phases wait on the shield lanes while the two inner ones cross the
  centre, and the shield lanes are grounded again just after it.

So the second region and twist are copies of the first shifted by one
phase, and within a region the half turn maps phase k onto k + 2. Phase k
and phase k + 1 then see the same devices, stubs and lanes, with one long
and one short lane move in the twists. Phase k and k + 2 see the same only
within the region, because one side of it faces the section before and the
other the twist after it, and the injection section cannot be a copy at
all, because every input comes in before any output leaves.
After two twists the outputs leave on the mirror image of the input lanes
(`out0` on the lane of `in2`), so the cascade mirrors every second
corrector about its centre line and its lanes run on continuously.

With the committed record the corrector is 32.86 um wide and 13.10 um high,
and signoff counts 445.7 um2, against 332.6 um2 for the track layout. Its
wiring from `signoff extract signoff/quad_gen.toml tp_quad_corrector` and
`tenphasor symmetry`, against the track layout:

| figure | track layout (fF) | this layout (fF) |
| --- | --- | --- |
| `in0`, `in1`, `in2`, `in3` | 2.67, 2.97, 2.68, 2.95 | 1.92, 1.90, 1.92, 1.90 |
| `out0`, `out1`, `out2`, `out3` | 16.75, 16.96, 16.83, 16.98 | 9.59, 9.63, 9.61, 9.60 |
| nodes, ground (`node_K_ff`) | 19.42, 19.93, 19.51, 19.93 | 11.51, 11.53, 11.53, 11.50 |
| nodes, total (`node_total_K_ff`) | 29.24, 29.66, 29.38, 29.77 | 16.42, 16.33, 16.32, 16.36 |
| `cap_diff_ff` | 0.3032 | 0.0444 |
| `couple_diff_ff` | 0.3155 | 0.1928 |
| `node_diff_ff` | 0.5125 | 0.0315 |

The coupling spread comes from the injection section, where the gate stubs
of phases 0 and 1 run side by side and the outer drain bar passes the inner
gate bar (0.158 fF between `in0` and `in1`, 0.175 fF between `in0` and
`out1`, and 0.193 fF across the adjacent output pairs).

A lane of 32.5 um between two shields carries about 4.2 fF of the node, so
the devices, their bars and the stubs carry the other 7.3 fF. In the track
layout the metal-3 tracks carried 6.8 to 7.1 fF, the unit cells' own wiring
about 9.7 fF and the stubs 2.6 to 3.4 fF.

### Sizings and unit counts

`tclsh layout/corrector_nodes.tcl` draws the corrector for each sizing of
the sizing study in a scratch copy (`build/corrector_nodes/NAME`), runs
signoff's DRC on every cell, extracts the corrector with signoff and reads
`tenphasor symmetry`. It writes `runs/corrector_nodes.csv`, and with
`-counts` does the same at the committed sizes for set A at 2 to 4 units,
set B at 1 to 2 and set C at 2 to 4 (`runs/corrector_counts.csv`). A step
that fails marks its row and makes the script exit 1. Ground and total are
per node (out k plus in k of one cell), and "track" gives the largest
figure of the track layout at the same sizing.

| sizing (set A / set B / set C, units Wn/Wp L) | ground, track (fF) | ground, this (fF) | total, track (fF) | total, this (fF) | cap / couple / node diff (fF) |
| --- | --- | --- | --- | --- | --- |
| committed: 4 0.42/0.84 L 0.30 / 1 0.49/0.98 L 0.30 / 3 0.48/0.96 L 0.40 | 19.93 | 11.50 to 11.53 (0.58) | 29.77 | 16.32 to 16.42 (0.55) | 0.044 / 0.193 / 0.032 |
| stage 1: 3 0.42/0.84 L 0.20 / 1 0.42/0.84 L 0.60 / 3 0.48/0.96 L 0.30 | 16.93 | 10.49 to 10.51 (0.62) | 25.29 | 15.09 to 15.21 (0.60) | 0.040 / 0.206 / 0.017 |
| stage 2: 3 0.42/0.84 L 0.20 / 1 0.42/0.84 L 0.60 / 2 0.48/0.96 L 0.35 | 15.24 | 9.89 to 9.91 (0.65) | 22.94 | 14.42 to 14.56 (0.63) | 0.033 / 0.211 / 0.019 |
| stage 3: 3 0.42/1.26 L 0.20 / 1 0.42/0.84 L 0.40 / 2 0.48/0.96 L 0.30 | 15.61 | 9.89 to 9.92 (0.64) | 23.49 | 14.48 to 14.61 (0.62) | 0.038 / 0.220 / 0.024 |
| stage 4: 4 0.42/1.26 L 0.33 / 1 0.42/0.84 L 0.50 / 3 0.48/0.96 L 0.35 | 20.67 | 11.93 to 11.96 (0.58) | 30.87 | 16.81 to 16.90 (0.55) | 0.045 / 0.196 / 0.031 |

The track-layout figures come from that layout's own extraction at each
sizing, which is not kept in `runs/`. At L 0.20 that layout's cells did not
pass DRC (licon.8 on the gate contacts), so its figures for stages 1 to 3
come from layouts that were not clean. Over the 18 unit counts the nodes
carry 8.79 to 12.20 fF to ground, the three spreads stay at or under 0.048,
0.205 and 0.059 fF, and every cell passes DRC and LVS. The spreads grow at
the ends of the range the record allows, because the region then holds few
or many fingers against the same edges: with one unit in every set they read
0.097, 0.236 and 0.124 fF, and with eight 0.107, 0.208 and 0.086 fF.

The output stage `tp_out_stage` is one row of single-finger devices, with
the NMOS on the VSS rail at the bottom edge and the PMOS under the VDD rail,
and it ties its own wells. Like a unit inverter it can be flipped about its
VSS rail. From the left, the columns are the window inverter, the pulse NAND
with its phase device next to the pulse drain, the reset inverter, the
driver, whose gate is split between clear and pulse, and the hold and sense
inverters of the keeper. The channel between the rows carries the inner nets
on local interconnect and the five pin pads on metal 1, all in one band. The
cell draws no metal 2 or metal 3. A stub lands on a pad 0.14 um from its left
end in the upper row and 0.54 um from it in the lower one.

With the committed record the cell is 7.87 um wide and 10.07 um high, and
its pads are 0.32 um high, centred 4.285 um above the VSS edge.

| pin | metal 1 pad, x (um) |
| --- | --- |
| `next` | 0.975 to 1.655 |
| `pulse` | 1.795 to 2.475 |
| `phase` | 2.615 to 3.295 |
| `reset` | 3.805 to 4.485 |
| `out` | 4.625 to 5.305 |
| `VSS` | rail, 0 to 0.30 um high |
| `VDD` | rail, the top 0.30 um |

### Pre-delay chain

The first corrector takes clkp on in0 and clkn on in2, and on in1 and in3
the same clocks delayed by a short inverter chain, a coarse quarter period.
Both chains form the cell `tp_pre_delay`. The record's `chain` lists the
inverters of one chain from the slicer on, each as `{wn .. wp .. l ..}` in
um, and the layout build draws the cell when that list is not empty.

| port | net |
| --- | --- |
| `clkp`, `clkn` | the VCO clocks, into the first inverter of each chain and on to the right edge |
| `in1`, `in3` | the outputs of the two chains |
| `VDD`, `VSS` | supplies, labelled as on the corrector |

The cell is drawn in the corrector's frame, with the same rails, taps,
channel, grounded shields and tie column, so that it abuts the left edge of
the first corrector with its rails and lanes continuous. The upper row holds
the chain of in1 and the lower row its mirror image about the centre line,
the chain of in3, so clkp and clkn, d1_i and d3_i, and in1 and in3 see the
same wiring. The inverters stand left to right and each drain bar runs on
to the next gate pad, so the inner nets stay in their row on metal 1. Only
the first gate and the last drain drop to the channel:

| lane (um) | net |
| --- | --- |
| 2.10 (in1 of the corrector) | `in1`, from the last drain to the right edge |
| 0.70 (in0) | `clkp`, across the whole cell |
| -0.70 (in2) | `clkn`, across the whole cell |
| -2.10 (in3) | `in3`, from the last drain to the right edge |

A device wider than the frame holds (0.50 um NMOS, 1.30 um PMOS) is drawn as
equal fingers, as few as fit, and the NMOS and PMOS of one inverter may have
different counts. LVS merges the fingers. The fit check, which `tenphasor
layout` runs before Magic starts, refuses a finger off the 5 nm grid or
narrower than the 0.42 um where the kit's models start, and stops with exit
status 2. A width split into n fingers must therefore be a multiple of n
times 5 nm, and NMOS widths from 0.505 to 0.835 um, 1.005 to 1.255 um,
1.505 to 1.675 um and 2.005 to 2.095 um cannot be drawn. The fit check
leaves the count of inverters to the record reader.

With the chain 0.42/1.26 um then 0.84/1.68 um, both at L 0.18 um, the cell
is 4.60 um wide and 13.10 um high, and signoff counts 65.28 um2 with the
implant margins. `signoff extract` and `tenphasor symmetry` give:

| nets | ground (fF) | total (fF) |
| --- | --- | --- |
| `clkp`, `clkn` | 1.4483 | 1.5686 |
| `d1_1`, `d3_1` | 0.7687 | 0.9820 |
| `in1`, `in3` | 0.6554 | 0.8198 |

Both chain differences read 0.0000. These chains were drawn in a scratch
session and passed signoff's DRC, LVS and extraction:

| chain (Wn/Wp L, um) | width (um) | `chain_diff_ff` |
| --- | --- | --- |
| 0.42/1.26 L 0.18, 0.84/1.68 L 0.18 | 4.60 | 0.0000 |
| four of 0.42/0.84 L 0.15 | 6.82 | 0.0000 |
| 0.42/1.26 L 0.18, 2.0/4.0 L 0.18 | 5.52 | 0.0000 |
| 0.42/1.32 L 0.18, 0.84/1.26 L 0.18 (unequal finger counts) | 5.06 | 0.0000 |
| 0.43/1.30 L 0.185, 0.87/1.73 L 0.185 | 4.615 | 0.0000 |
| the first chain three times over (six inverters) | 11.12 | 0.0000 |
| eight inverters from 0.42/0.84 to 2.0/4.0, L 0.15 to 0.50 | 16.11 | 0.0000 |

The first chain abutting the committed corrector, as one cell, passed DRC and
LVS (104 devices), with clkp reaching in0 and in1 reaching in1 of the
corrector through the lanes.

### Phase-net symmetry

`tenphasor symmetry` reads a flat netlist extracted by Magic through signoff
(`signoff extract signoff/quad_gen.toml tp_quad_corrector` writes
`build/extracted/tp_quad_corrector.spice`) and compares the capacitance of
the phase nets. The phase nets are the ports that form a group of four, a
prefix followed by 0 to 3 (`in0` to `in3`, `out0` to `out3`) or by 0, 90,
180 and 270 (`lo0` to `lo270`). `-cell` picks the subckt when the file holds
more than one. The pieces `NET__n` of a net split by resistance extraction
are counted as NET. For every phase net the command prints the capacitance
to ground, which is every capacitor to a net that is not a phase net
(the supplies, inner nets and other inputs), and for every pair of phase
nets the capacitance between them, all in fF.

A four-phase ring must look the same after the rotation k -> k+1, so the
pairs that the rotation maps onto each other form a class, and the pairs of
one class must couple alike. Within a group the adjacent pairs (0-1, 1-2,
2-3 and 3-0) form one class and the opposite pairs (0-2 and 1-3) another.
Between two groups the pairs (in k, out k+d) form one class for each offset
d from 0 to 3. Adjacent and opposite pairs are never compared.
`cap_diff_ff` is the largest spread (greatest minus least) of the ground
capacitance within a group, and `couple_diff_ff` the largest spread of the
coupling within a class.

Inputs and outputs are judged apart, but an asymmetry that both share adds
up on the node between two abutting correctors, where out k of one meets
in k of the next. When the ports hold both an `in` and an `out` group, the
command sums the ground capacitance of out k and in k for each phase, as if
the cell abutted its own copy, and `node_diff_ff` is the spread of the four
sums. A capacitor from out k to in k lies within the node and is not
counted. For example, in0 and out0 each 0.3 fF heavier read 0.3 fF in
`cap_diff_ff` and 0.6 fF in `node_diff_ff`
(`tests/cases/symmetry_node_same.spice`). A generator with only `lo0` to
`lo270` prints no node lines.

| figure | meaning |
| --- | --- |
| `cap_NET_ff` | capacitance of a phase net to ground, in port order |
| `couple_A_B_ff` | capacitance between two phase nets, 0 where no capacitor joins them |
| `cap_diff_ff` | largest spread of ground capacitance within a group |
| `couple_diff_ff` | largest spread of coupling within a class of pairs |
| `node_K_ff` | ground capacitance of out K and in K together (K from 0 to 3) |
| `node_total_K_ff` | `node_K_ff` plus every coupling of out K or in K to another phase net, one between out K and in K counted once |
| `node_diff_ff` | spread of the four node figures |

The command judges no limit and exits 0 whenever it has measured. A value
is a number with an optional scale letter (f, p, n, u or m) and an optional
F, and a lone F is femto, as in SPICE. A missing file, a line it cannot
read, any other unit, a negative value, a group with a member missing from
the ports, or a phase net without a capacitor stops it with one line and
exit status 1.

The first corrector layout (`tests/fixtures/tp_quad_corrector_first_layout.spice`)
puts 19.04 and 19.07 fF on out0 and out2 against 17.63 and 17.59 fF on out1
and out3, so `cap_diff_ff` reads 1.4812. Its opposite pairs couple with
5.21 fF (out0-out2) and 3.53 fF (out1-out3), and `couple_diff_ff` reads
1.6822. Its nodes carry 20.98, 20.56, 21.00 and 20.51 fF, and
`node_diff_ff` reads 0.4923.

A subckt with a port clkp or clkn and no phase 0 net (`in0`, `out0`, `lo0`)
is read as a pre-delay cell. Its chain nets are clkp, d1_1 and on to in1,
and clkn, d3_1 and on to in3, and each is paired with its mirror image in
the other chain. The inner nets are found by name in the capacitors, which
`signoff extract` writes with the schematic's names. Every net outside the
two chains counts as ground.

| figure | meaning |
| --- | --- |
| `cap_NET_ff` | capacitance of a chain net to ground, the chain of in1 first |
| `total_NET_ff` | `cap_NET_ff` plus every capacitor to another chain net |
| `chain_diff_ff` | largest difference of `cap_NET_ff` within a pair (clkp and clkn, d1_i and d3_i, in1 and in3) |
| `chain_total_diff_ff` | the same for `total_NET_ff` |

A coupling across the chains, such as clkp to d3_1, moves two totals and no
ground figure, and only its mirror image (clkn to d1_1) evens it out. A
chain port missing from the ports, an inner net without its partner, chains
that skip an inner pair, a chain net without a capacitor or a line the
reader cannot read stops the command with one line and exit status 1.

signoff runs the command on its own extraction of the corrector as the bench
`symmetry` (`$SIGNOFF_NETLIST`, once, since the extraction does not change
with the corner), and the rows `phase_net_cap_diff`,
`phase_net_coupling_diff` and `phase_node_cap_diff` hold the three spreads
at 0.45 fF. At about 0.65 degrees per fF on the last corrector's outputs
(third review, T3) that keeps the implied error under 0.3 degrees. The
current corrector reads 0.0444, 0.1928 and 0.0315 fF. The out0 figure,
9.5891 fF, is the sum of the two capacitors from out0 to VDD (1.6915 fF) and
to VSS (7.8975 fF) in the extracted file.
