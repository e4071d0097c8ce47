# tenphasor

tenphasor is a Tcl 8.6 tool that sizes, lays out and characterises open-loop
quadrature LO generators on SKY130, built as cascades of inverter phase
correctors. It also carries the first generator it delivers, `tp_quad_gen`,
which takes the differential output of a VCO at 470 to 860 MHz and gives the
four LO phases (0, 90, 180 and 270 degrees) that drive a four-switch passive
mixer quad.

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

## Commands

| command | state |
| --- | --- |
| `tenphasor model [-ab 3.4] [-G 10] [-a A] [-stages 1:6] [-fratio 1.0:4.0:0.05]` | phase error of the linear corrector model against f/fc |
| `tenphasor size -emit [-out DIR] [-record FILE]` | writes the netlists from the record |
| `tenphasor layout [-out DIR] [-record FILE]` | draws every cell in Magic into `build/` |
| `char`, `size` (search), `bench`, `drc`, `lvs`, `pex`, `sheet` | not built yet |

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
to. A real inverter has G of 43 to 70 at its trip point, so the transistor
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

## Layout

Each unit inverter is one NMOS and one PMOS from Magic's sky130 generators,
with a substrate tap under VSS and a well tap under VDD. A set-A inverter is
four of these units in parallel and the injection inverter three.

The corrector `tp_quad_corrector` has two rows of units mirrored about a
shared VSS rail. Phases 0 and 1 are driven from the upper row and 2 and 3
from the lower one. Each row starts with the injection units of its two
phases, followed by the set-A and set-B units of its first phase and then of
its second. The four phase tracks run across the whole corrector on metal 3
in the order S, t0, S, t1, S, t3, S, t2, S from the top, where S is a grounded
shield, so the mirror maps phase 0 onto phase 2 and phase 1 onto phase 3. Each
unit reaches the tracks through its own metal-2 stubs. Correctors abut left
to right, and the output tracks of one stage become the input tracks of the
next.
