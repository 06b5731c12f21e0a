# delta-recycle

delta-recycle is a Magic Tcl library of analog layout primitives for SKY130 (sky130A) and SG13G2
(ihp-sg13g2). A primitive is one Tcl dict in `catalogue/KIT/CELL.tcl`. The build validates
the dict, draws the cell in Magic and writes four views: `CELL.mag`, `CELL.gds` written from it,
`CELL.spice` with one `.subckt`, and an xschem `CELL.sym`. The netlist and the symbol are written
from the dict, apart from the drawing, so LVS compares two independent descriptions.

The library's first user is a fully differential recycling folded-cascode OTA with a 4-bit
bias trim on SKY130 1.8 V devices, whose schematic and layout are built from the library's
primitives. Today the library holds the drawing core with kit tables for both kits, the differential pair in ABBA
and common-centroid forms with or without its own ring, the common-centroid quad, the current
mirror in plain and cascoded forms, the cascode pair, the binary-weighted array with one gate a
bit, the bank of devices named by their nets, the xhigh-po resistor pair, the standalone guard
ring, their abutted arrays, the own dummies, ring and centroid tests, and the placement and
block routing helpers.
Everything else of the plan is listed, with its reason, in `signoff/pending`.

## Commands

```
make          # builds every layout and netlist from source, then runs signoff on every configuration
make test     # the Tcl tests, the build, the own layout checks, the repair cases and signoff;
              # prints signoff/pending and its wall time
make views    # copies the built .spice and .sym into views/, where they are committed
make benches  # netlists the xschem testbenches into the committed ngspice decks
make check-cases  # builds the repair cases of tests/cases/cells and runs signoff's drc, lvs, pex on them
make check-ota-cells  # builds the OTA's cells and runs signoff's drc, lvs, pex on each, alone and abutted
make tables   # sweeps the kit's devices into the gm/Id tables of tables/sky130A (about 20 s)
make sizes    # sizes the OTA into blocks/rfca_ota/sizes.tcl from the tables (several minutes)
make schematic  # types the OTA's schematic, symbol and cell dicts out of sizes.tcl (committed)
make ota      # builds the OTA's cells, netlists its schematic into build/rfca_ota/rfca_ota.spice and
              # places and routes its layout into build/rfca_ota/layout/rfca_ota.gds
make build/sky130A/nmos_cc.mag    # builds one cell (any catalogue/KIT/CELL.tcl as build/KIT/CELL.mag)
```

`make test` took 2041 s on two cores with an empty HOME in `.ci/run` of 2026-12-26 (commit
918e31b, with the range and noise benches on the extraction; the OTA's spec check took 1094 s
and its faults 280 s). The match bench adds 30 sample runs of about 10 s each. `make test` fails when a test fails or when signoff ends in FAIL or ERROR. A failing test that
stays in as a known miss is named in `tests/misses` with its figure and pending row; `make check`
prints it and does not fail on it, and fails when a listed test passes. `.ci/run` installs what
it needs from Debian (tcl, tcllib, make, patch, rsync, git) and runs `make test`.

On 2026-12-25 `make test` ran 136 bench runs in signoff, 48 in each primitive configuration and
40 for the OTA (35 loop runs, five corners and 30 samples, and 5 CMFB runs), besides the planted
faults' reruns and the simulations of the Tcl tests. Each OTA loop run sweeps the 16 trim codes
at both input ends, and away from tt searches the typical code in up to four more runs; each
CMFB run searches its code first. `make test` took 624 s on this machine (eight cores), and
`.ci/run` on a clean clone of commit fe59fc8 held to two cores took 1276 s in all, of which the
OTA's spec check took 718 s and its faults 179 s. With the slew bench (five more runs of about
50 s, each with its own code search), `.ci/run` on a clean clone of commit 5753e54 held to two
cores took 922 s in all, of which the OTA's spec check took 460 s and its faults 83 s. CI must
end within 60 minutes on two cores (finding R4).

A build writes every view of a cell into `build/KIT/`: `CELL.mag`, `CELL.gds`, `CELL.spice`,
`CELL.sym`, and `CELL_abut.mag`, `.gds` and `.spice` for the abutted array. Layouts stay in
`build/` and are never committed. `views/KIT/` holds only the `.spice` and `.sym` of each cell,
which `make views` copies from the build and signoff's `rebuilt` check holds equal to it. The
same build runs without make as `tclsh tcl/build.tcl catalogue/KIT/CELL.tcl build/KIT`.

Magic starts from the kit's own start-up file, `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`
or `$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`, so a built cell opens with
`magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc build/sky130A/nmos_cc.mag`.

## Using a cell in an xschem testbench

The symbols are xschem primitives: an instance netlists to one call of the cell's subcircuit,
such as `xdut DA DB GA GB S B nmos_cc`, and never to a subcircuit of its own. Three things must
be set up.

- Start xschem from an rc file that first sources the kit's `xschemrc`
  (`$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc`) and then appends the folder of the symbols,
  `append XSCHEM_LIBRARY_PATH :/path/to/delta-recycle/views/sky130A`. `HOME/.xschem` must exist.
- Place the symbol by its file name (`nmos_cc.sym`).
- Give the simulator the subcircuit, with `.include views/sky130A/nmos_cc.spice` in the deck or
  the extracted netlist of the cell. Decks that signoff runs must not include it, because signoff
  supplies the cells itself.

With a wrong library path xschem still exits 0, and the netlist holds the line
`* xdut - nmos_cc IS MISSING !!!!` in place of the call, so check the netlist for `IS MISSING`.
`benches/benches.mk` shows the whole set-up for the benches.

## Sign-off

The project needs the `signoff` command of the machine. Only a run whose last line is
`SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, the best a run can end in is
`SIGNOFF OPEN`, which means that everything that failed is on that list.

| configuration | holds |
|---|---|
| `signoff/prims_sky130.toml` | every sky130A catalogue cell and its `_abut`, the planted faults; includes the locked `prims_sky130.limits.toml` |
| `signoff/prims_sg13g2.toml` | every ihp-sg13g2 catalogue cell and its `_abut`; includes the locked `prims_sg13g2.limits.toml` |
| `signoff/rfca_ota.toml` | the OTA's layout, signed off in drc, lvs and pex, with every row held to its extraction; the loop, CMFB, slew, range, noise and match benches and the planted faults `cascode_length` and `ota_trim_swap`; includes the locked `rfca_ota.limits.toml` |
| `blocks/rfca_ota/cells.toml` | every cell of the OTA (its matched groups, banks and resistor) and its `_abut`, run by `make check-ota-cells` with `--only drc,lvs,pex`; the block's rows are `rfca_ota.toml`'s, so the run ends in `SIGNOFF PARTIAL` |
| `tests/cases/cells/cases_sky130.toml`, `cases_sg13g2.toml` | the repair cases of `tests/cases/cells/KIT/`, run by `make check-cases` with `--only drc,lvs,pex`; they are tests, not signed-off cells, and end in `SIGNOFF PARTIAL` |

The locked specifications in `signoff/*.limits.toml` were copied once by hand from the project's
shared lock and are compared with it by `signoff lock`.

## Tools

Magic 8.3, netgen, KLayout, ngspice 45 and xschem come with the machine, as does `$PDK_ROOT`
with sky130A and ihp-sg13g2. Magic's SG13G2 tech file is present there, so the Magic back end
draws both kits. Magic runs as `magic -dnull -noconsole -rcfile RCFILE SCRIPT`, with the kit's
start-up file named above. The tests run
in `tclsh` with tcltest, and `tests/all.tcl` ends on the line `N passed, N failed`.

## Catalogue

| cell | sky130A device | ihp-sg13g2 device | W (um) | L (um) | fingers | pattern | ring |
|---|---|---|---|---|---|---|---|
| `nmos_abba` | nfet_01v8 | sg13_lv_nmos | 4 | 0.5 | 2 | ABBA | ptap |
| `pmos_abba` | pfet_01v8 | sg13_lv_pmos | 8 | 1 | 4 | AABBBBAA | ntap |
| `pmos_abba_noring` | pfet_01v8 | sg13_lv_pmos | 8 | 1 | 4 | AABBBBAA | none |
| `nmos_ab_min` | nfet_01v8 | sg13_lv_nmos | 0.42 on sky130A, 0.33 on ihp-sg13g2 | 0.15 on sky130A, 0.13 on ihp-sg13g2 | 1 | AB | ptap |
| `nmos_cc` | nfet_01v8 | sg13_lv_nmos | 4 | 0.5 | 4 | ABBA/BAAB | ptap |
| `pmos_quad` | pfet_01v8 | sg13_lv_pmos | 8 | 0.5 | 4 | AABBCCDD/DDCCBBAA | ntap |
| `ring_ptap` | | | | | | | ptap, 5 um x 5 um inside |
| `ring_ntap` | | | | | | | ntap, 5 um x 5 um inside |

| mirror | sky130A device | ihp-sg13g2 device | W (um) | L (um) | fingers | pattern | ratio | form | ring |
|---|---|---|---|---|---|---|---|---|---|
| `nmos_mirror_x3` | nfet_01v8 | sg13_lv_nmos | 8 | 1 | 2 | BBBAABBB | 3 | plain | ptap |
| `pmos_cascode_x1` | pfet_01v8 | sg13_lv_pmos | 8 | 1 | 2 | ABBA | 1 | cascoded | ntap |

| cascode pair | sky130A device | ihp-sg13g2 device | W (um) | L (um) | fingers | pattern | ring |
|---|---|---|---|---|---|---|---|
| `nmos_casc_pair` | nfet_01v8 | sg13_lv_nmos | 4 | 0.5 | 2 | ABBA | ptap |
| `pmos_casc_pair_min` | pfet_01v8 | sg13_lv_pmos | 4 | 0.15 on sky130A, 0.13 on ihp-sg13g2 | 2 | ABBA | ntap |

| array | sky130A device | ihp-sg13g2 device | W (um) | L (um) | fingers | pattern | bits | ring |
|---|---|---|---|---|---|---|---|---|
| `pmos_trim_4b` | pfet_01v8 | sg13_lv_pmos | 2 | 1 | 2 | 323132303231323/323132303231323 | 4 | ntap |
| `nmos_array_4b` | nfet_01v8 | sg13_lv_nmos | 2 | 1 | 2 | 323132303231323/323132303231323 | 4 | ptap |

`nmos_mirror_x3` is the RFCA's recycling mirror (M3a to M3, M4a to M4), with ports `IN OUT S B`.
`pmos_cascode_x1` is a wide-swing cascoded mirror for bias, with ports `IN OUT VC S B`: its
cascodes sit in a row of their own above the bottom devices, and a diffusion break separates
input and output cascodes, so every row carries a break at the same places. `pmos_trim_4b` is the
trim array of the OTA's tail, with ports `G0 G1 G2 G3 S B D`: bit i holds 2^i units, each unit has
one finger in each row, and every bit's centroid lies on the array's centre. A cascode pair, with
ports `DA DB SA SB G B`, holds two devices on one gate with their sources and drains apart, as the
OTA's cascodes M5 and M6, M7 and M8; its diffusion breaks wherever the device changes, and under
the kit's diffusion spacing a break is two slots wide, so `pmos_casc_pair_min` is drawn at the
least L.

W is the total width of one device and L its length (of the input device in a mirror, whose
output has ratio times its fingers, and of one unit in an array). Each pair and quad has one dummy finger at
both ends of every row, and every cell has its 2 x 2 abutted array `CELL_abut`. `nmos_ab_min` has
the narrowest finger that the library accepts in each kit, at the kit's shortest L. A pair with
ring `none` has its body tapped by a bar above and below its rows instead of a ring.

The figures below come from `signoff run` of both configurations in `make test` on 2026-12-25, in
which drc and pex passed for every cell, lvs passed for every cell with devices, and the four
planted faults were caught. signoff's lvs refuses a schematic with no device, so the rings stand
in `signoff/pending` with a `tool:` reason and the own ring test in its place. The area is
signoff's `area_um2`, the bounding box of the GDS that Magic writes, which includes the implants
and wells that Magic adds around the drawn layers. The abutment box on which arrays are placed is
smaller (59.78 um2 for `nmos_cc` on sky130A, from its `FIXED_BBOX`).

| cell | sky130A area (um2) | sky130A wiring (fF) | ihp-sg13g2 area (um2) | ihp-sg13g2 wiring (fF) |
|---|---|---|---|---|
| `nmos_abba` | 39.11 | 7.71 | 42.59 | 10.31 |
| `pmos_abba` | 90.19 | 31.39 | 103.39 | 27.52 |
| `pmos_abba_noring` | 87.88 | 30.71 | 100.16 | 27.11 |
| `nmos_ab_min` | 16.54 | 2.92 | 21.02 | 4.13 |
| `nmos_cc` | 63.73 | 17.63 | 69.00 | 24.26 |
| `pmos_quad` | 175.74 | 72.73 | 205.33 | 69.78 |
| `nmos_mirror_x3` | 117.31 | 19.47 | 125.26 | 26.68 |
| `pmos_cascode_x1` | 177.64 | 56.22 | 199.69 | 43.75 |
| `pmos_trim_4b` | 265.42 | 117.12 | 309.71 | 110.96 |
| `nmos_array_4b` | 261.55 | 79.04 | 293.95 | 105.75 |
| `nmos_casc_pair` | 45.51 | 9.80 | 50.29 | 13.03 |
| `pmos_casc_pair_min` | 38.58 | 15.92 | 44.66 | 15.98 |
| `ring_ptap` | 35.64 | 0 | 34.57 | 0 |
| `ring_ntap` | 36.97 | 6.16 | 39.69 | 1.59 |

## Benches

Every bench is an xschem testbench under `benches/` that `make benches` netlists into a plain
ngspice deck beside it. signoff runs each deck on the extracted cell it calls, at tt, ss_125 and
ff_m40. The decks take their levels from `{vdd}` or from small fixed voltages, so the same deck
serves both kits.

| bench | cell | bias |
|---|---|---|
| `pair` | `nmos_cc` | drains at VDD - 0.6 V, gates at VDD / 2, 20 uA tail to ground; a DC sweep of the gate difference finds the offset, and AC runs at 1 MHz at that balance give the drain capacitances |
| `pquad` | `pmos_quad` | B at VDD, 20 uA tail from VDD, gates and drains at 0.3 V inside the OTA's input common-mode range; one AC run at 1 MHz a drain |
| `mirror` | `pmos_cascode_x1` | 20 uA out of `IN`, `VC` 0.35 V below `IN`, `OUT` at VDD / 2 |
| `mirror_plain` | `nmos_mirror_x3` | 20 uA into `IN`, `OUT` first at VDD / 2, then at the voltage of `IN` |
| `array` | `pmos_trim_4b` | a second array with every gate and `D` on the bias line, fed 75 uA, sets 5 uA a unit; each code from 0 to 15 puts the gates of its set bits on the bias line and the others on VDD; `D` at VDD / 2 |
| `array_n` | `nmos_array_4b` | the same for NMOS, with the clear bits' gates at ground |

| figure | row | limit | sky130A at 1.8 V | ihp-sg13g2 at 1.2 V |
|---|---|---|---|---|
| `pair.cd_mismatch_pct` | `pair_drain_balance` | at most 2 % | 0.076 % worst (ff_m40) | 0.036 % worst (ff_m40) |
| `pair.vos_mv`, sigma of 30 samples at tt | `pair_offset_sigma` (stretch) | at most 2 mV | 4.97 mV, not met | 3.81 mV, not met |
| `mirror.ratio_error_pct` | `mirror_ratio` | at most 2 % | 0.115 % worst (ss_125) | 0.044 % worst (ss_125) |
| `pquad.cd_mismatch_pct`, worse of the pairs A-B and C-D | `pquad_drain_balance` (own) | at most 2 % | 0.070 % worst (ff_m40) | 0.048 % worst (ff_m40) |
| `pquad.cd_spread_pct`, all four drains | `pquad_drain_spread` (own, stretch) | at most 2 % | 5.00 % worst (ff_m40), not met | 1.95 % worst (ff_m40) |
| `mirror_plain.ratio_error_equal_pct` | `mirror_plain_layout` (own) | at most 2 % | 0.0001 % worst (ss_125) | 0.047 % worst (ss_125) |
| `mirror_plain.ratio_error_mid_pct` | none | | 1.50 % at tt, 1.59 % at ff_m40 | 11.98 % at tt, 14.54 % at ff_m40 |
| `array.weight_error_pct` | `array_weights` | at most 2 % | 0.0018 % worst (ss_125) | 0.076 % worst (ss_125) |
| `array.monotonic` | `array_monotonic` | at least 1 | 1 at every corner | 1 at every corner |
| `array_n.weight_error_pct` | `array_n_weights` (own) | at most 2 % | 0.0052 % worst (ss_125) | 1.50 % worst (ss_125) |
| `array_n.monotonic` | `array_n_monotonic` (own) | at least 1 | 1 at every corner | 1 at every corner |

The rows come from `signoff run signoff/prims_sky130.toml` and `signoff run
signoff/prims_sg13g2.toml` in `make test` on 2026-12-25, and the last line from `signoff sim
signoff/prims_KIT.toml mirror_plain --corner CORNER` on the same day. The rows marked own are the
project's, in `signoff/prims_*.toml`; the others are the locked specification's.

The quad's four drains do not see the same wiring. DA and DB lie next to the S track and couple
about 4.2 fF to S, which the tail source partly bootstraps, while DC and DD lie one track further
out with about 1.9 fF to S and 1.4 fF to B. Each differential pair matches, so the OTA must use
A-B and C-D as its pairs (M1 and M2, M1a and M2a). The four-way spread stands in
`signoff/pending`.

The weight error takes the current of code 2^i as the current of bit i, so it includes the leakage
of every clear bit. That leakage sets the 1.50 % of the ihp-sg13g2 NMOS array at ss_125, where
code 0 draws 87 nA, so the fourteen units that are off in code 1 leak 82 nA against the 5.44 uA
unit (`signoff sim` at ss_125 of a copy of the deck that also prints the current of code 0,
2026-12-25). The planted
fault `trim_swap`, which gives bit 0 the units of bit 3 and bit 3 those of bit 0, reads
`monotonic = 0` at every corner of sky130A.

Without a cascode the 1:3 mirror's error at mid-supply is the drain conductance of its output,
because `OUT` sits 0.18 V (sky130A) or 0.25 V (ihp-sg13g2) above `IN`; the sg13_lv_nmos at L 1 um
has about 0.5 / V of gds / Id there. With `OUT` at the voltage of `IN` the layout is the only
cause, and the error stays below 0.05 %.

The tests hold each figure to a second computation at tt on sky130A:

- `pair`: the AC capacitance against the charge of a 50 mV step (within 10 %), and a planted
  2 mV offset on either gate.
- `pquad`: C(DA) against the charge of a 50 mV step (within 10 %), and a planted 0.5 fF on DA
  or DD that makes its own pair the worse one.
- `mirror_plain`: the change of output current from `OUT` at `IN` to mid-supply against the
  summed gds of the output fingers from `.op` (0.903 uA against 0.903 uA), with its sign.
- `array`: the MSB current against sixteen plain fingers of the kit's model at the bench's bias
  (within 2 %), a constant 0.25 uA into `D` that reads as the weight error 14 d / (15 u + d) it
  makes of bit 0, and the drivers of G0 and G3 exchanged, which reads `monotonic = 0`.
- `mirror`: the change of output current for `OUT` 100 mV lower against gds_D gds_B / (gm_D +
  gmb_D + gds_D + gds_B) from `.op` (4.8 nA against 5.3 nA, within 30 %), and 0.2 uA pushed into
  `OUT`, which reads as 1 % more output current.

The ABBA form of one finger a letter gives `nmos_abba` a 60 % drain mismatch in the `pair` bench
(`signoff sim` of the deck with `nmos_abba` in place of `nmos_cc`, sky130A at tt, 2026-12-25),
because `DA` holds both end strips of the row.

## The OTA

`blocks/rfca_ota/size.tcl` sizes the recycling folded cascode from the gm/Id tables and a few
ngspice runs of the sized core, and writes `blocks/rfca_ota/sizes.tcl`; `blocks/rfca_ota/
schematic.tcl` types the schematic `rfca_ota.sch`, its symbol and the dicts of the matched groups
out of it. All of these are committed, and neither `make tables`, `make sizes` nor `make
schematic` runs in CI; `make ota` builds the netlist in CI. The sizing counts the junction of the
group cells' drawn diffusion and a wiring allowance of 54, 53 and 76 fF at the diode node, the
folding node and each output, which `tests/wiring.test` holds to the extracted layout. The run of
`make sizes` on 2026-12-26 with them and a VCN diode of 2 um by 4 um fed 20 uA gives a tail of
47.5 uA plus 8.75 uA a trim code, codes 7 (ff/-40 C, where the floor from the simulated output
current lifts it) to 13 (ss/125 C), a predicted GBW of 55.8 to 61.7 MHz and 295 uA at code 8, of
which the CMFB draws 27.57 uA.

The OTA is laid out by `blocks/rfca_ota/layout.tcl` (run by `make ota`), which places its cells
with `tcl/delta/place.tcl` and routes every net on met3 and met4. `signoff/rfca_ota.toml` points at
the layout, so signoff runs drc, lvs and pex on it and every bench on its extraction. Its benches
are `loop` (Tian's probe in both feedback paths of unity-gain differential feedback), `cmfb`
(the common-mode loop broken at the CMFB's control node by `benches/cmfb/cmfb.tcl` on a copy of
the netlist), `slew` (a 1 V differential step and back with 1 ns edges, measured by
`benches/slew/slew.tcl`), `range` (the differential output forced in 50 mV steps, with the
open-loop gain read at each by `benches/range/range.tcl`) and `noise` (`.noise` referred to a
differential input source, with each group's share found by `benches/noise/noise.tcl`), all at
both ends of the input common-mode range, 0 V and 0.35 V, and `match` (the offset, CMRR and PSRR
of each mismatch sample in one ngspice session, by `benches/match/match.tcl`). The
loop bench's deck sweeps the 16 trim codes in one ngspice session, and
`blocks/rfca_ota/calibrate.tcl`, which signoff runs as the bench, picks the least code from its
corner's floor code up whose GBW reaches 55 MHz (the row's 50 MHz and a 10 % guard), checks that
GBW rises strictly with the code, and prints the loop's figures at that code, the current at
code 8 and the spread against tt. On a chip the code must be chosen at the temperature at which
the OTA runs, as the calibration does at each corner, because a code chosen at 27 C and kept at
125 C fails the GBW row on slow devices. The floor codes come from the simulated output current
(`sizes.tcl`: 7 at ff_m40, 6 elsewhere). The CMFB and slew benches find the same code by a
binary search, and so do the range, noise and match benches.

In `signoff run signoff/rfca_ota.toml` of 2026-12-26 on the extracted layout (parasitics "c", by
`make signoff-rfca_ota`), with the 2 um VCN diode of the swing attempt, the layout was clean in
drc and lvs, 15203 um2, and the calibration picked:

| corner | code | GBW at the code | spread against tt | gain | phase margin | current at code 8 | swing |
|---|---|---|---|---|---|---|---|
| tt | 8 | 56.67 MHz | 0 % | 75.98 dB | 68.02 deg | 276.8 uA | 1.067 Vpp |
| ss_125 | 13 | 56.36 MHz | 0.55 % | 69.18 dB | 68.61 deg | 282.1 uA | 0.569 Vpp |
| ff_m40 | 7 | 62.06 MHz | 9.51 % | 77.88 dB | 67.59 deg | 271.4 uA | 1.383 Vpp |
| sf | 8 | 56.60 MHz | 0.13 % | 76.02 dB | 68.19 deg | 277.5 uA | 1.101 Vpp |
| fs | 8 | 56.35 MHz | 0.56 % | 75.73 dB | 67.84 deg | 275.6 uA | 0.991 Vpp |

GBW rose strictly with the code at every corner, in every one of 30 mismatch samples at tt, and
at both input ends. Over the samples (code 8 in 26, code 7 in 4) the least gain was 74.47 dB,
the least GBW 55.04 MHz and the least phase margin 67.80 degrees; the CMFB's least phase margin
was 71.62 degrees (ff_m40), and the least slew rate of the slower edge 28.87 V/us (ff_m40), all in
the same run, which ended in SIGNOFF PASS. The stretch rows `swing` (0.569 to 1.383 Vpp against
1.6 Vpp), `noise_1mhz` (34.39 to 44.42 nV/rtHz against 15), `noise_integrated` (221.8 to
327.6 uV against 150), `cm_excursion` (118.7 to 179.6 mV against 100 mV) and `offset_sigma`
(4.41 mV over the 30 samples against 3 mV) are missed and stand in `signoff/pending`; `cmrr` and
`psrr` are met in every sample (least 69.70 and 79.73 dB). The same run's faults check caught both planted faults
on the extraction (`ota_trim_swap` exchanges the trim array's G0 and G3 in the schematic and in
the wiring that `layout.tcl` reads). The extraction holds capacitance only: an "rc" extraction
ran the loop bench 96 times slower. The figures on the
schematic are in `doc/rfca_ota.rst` beside these. `doc/rfca_ota.rst` describes the design, the method and the figures;
`tests/size.test`, `tests/loop.test`, `tests/calibrate.test`, `tests/cmfb.test`, `tests/slew.test`,
`tests/range.test`, `tests/noise.test` and `tests/match.test` hold the
predictions, the calibration and the benches to second simulations and hand calculations, and
`tests/convergence.test` runs the loop bench at a crossing of the specification's ranges that
once voided it.

The dict, the drawing rules and the primitives are described in `doc/library.rst`, and the
findings of the plan's design reviews with the tests that cover them in `doc/design_review.rst`.
