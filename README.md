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
| `tenphasor size -emit [-out DIR] [-record FILE]` | writes the netlists from the record |
| `tenphasor layout [-out DIR] [-record FILE]` | draws every cell in Magic into `build/` |
| `model`, `char`, `size` (search), `bench`, `drc`, `lvs`, `pex`, `sheet` | not built yet |

A bad option or record stops with one line and exit status 2 before anything
runs.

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
