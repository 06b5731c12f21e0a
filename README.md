# delta-recycle

delta-recycle is a Magic Tcl library of analog layout primitives for SKY130 (sky130A) and, later,
SG13G2 (ihp-sg13g2). A primitive is one Tcl dict in `catalogue/KIT/CELL.tcl`. The build validates
the dict, draws the cell in Magic and writes four views: `CELL.mag`, `CELL.gds` written from it,
`CELL.spice` with one `.subckt`, and an xschem `CELL.sym`. The netlist and the symbol are written
from the dict, apart from the drawing, so LVS compares two independent descriptions.

The library's first user will be a fully differential recycling folded-cascode OTA with a 4-bit
bias trim on SKY130 1.8 V devices. Today the library holds the drawing core on sky130A, the
one-row differential pair (ABBA form), its abutted arrays and the own dummies and ring tests.
Everything else of the plan is listed, with its reason, in `signoff/pending`.

## Commands

```
make          # builds every layout and netlist from source, then runs signoff on every configuration
make test     # the Tcl tests, the build, the own layout checks and signoff; prints
              # signoff/pending and its wall time
make views    # copies the built .spice and .sym into views/, where they are committed
```

`make test` fails when a test fails or when signoff ends in FAIL or ERROR. `.ci/run` installs what
it needs from Debian (tcl, tcllib, make, patch, rsync, git) and runs `make test`.

## Sign-off

The project needs the `signoff` command of the machine. Only a run whose last line is
`SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, the best a run can end in is
`SIGNOFF OPEN`, which means that everything that failed is on that list.

| configuration | holds |
|---|---|
| `signoff/prims_sky130.toml` | every sky130A catalogue cell and its `_abut`, the planted faults; includes the locked `prims_sky130.limits.toml` |

The locked specifications in `signoff/*.limits.toml` were copied once by hand from the project's
shared lock and are compared with it by `signoff lock`.

## Tools

Magic 8.3, netgen, KLayout, ngspice 45 and xschem come with the machine, as does `$PDK_ROOT`
with sky130A. Magic runs as `magic -dnull -noconsole -rcfile KIT.magicrc SCRIPT`. The tests run
in `tclsh` with tcltest, and `tests/all.tcl` ends on the line `N passed, N failed`.

## Catalogue on sky130A

| cell | device | W (um) | L (um) | fingers | pattern | ring |
|---|---|---|---|---|---|---|
| `nmos_abba` | nfet_01v8 | 4 | 0.5 | 2 | ABBA | ptap |
| `pmos_abba` | pfet_01v8 | 8 | 1 | 4 | AABBBBAA | ntap |
| `nmos_ab_min` | nfet_01v8 | 0.42 | 0.15 | 1 | AB | ptap |

Each has one dummy finger at both row ends, and each has its 2 x 2 abutted array `CELL_abut`. The
figures below come from `signoff run signoff/prims_sky130.toml` on 2026-12-25, in which drc, lvs
and pex passed for all six cells and both planted faults were caught.

| cell | area (um2) | wiring capacitance (fF) | `_abut` area (um2) | `_abut` wiring (fF) |
|---|---|---|---|---|
| `nmos_abba` | 38.91 | 7.67 | 149.47 | 30.46 |
| `pmos_abba` | 89.75 | 31.24 | 344.10 | 116.91 |
| `nmos_ab_min` | 16.43 | 2.89 | 61.72 | 11.39 |

The dict, the drawing rules and the primitives are described in `doc/library.rst`, and the
findings of the plan's design reviews with the tests that cover them in `doc/design_review.rst`.
