Design review
=============

The plan was reviewed before any design work, and its faults were fixed in the plan. The table
keeps each finding with the test or run that must cover it. A finding whose part is not built yet
says so, and its part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The OTA specification held three of the six binding rows; slew, mid-code current and GBW
       spread were missing, and the stretch limits differed from the requirements.
     - The locked ``rfca_ota.limits.toml`` holds all six binding rows and the four stretch rows
       at every corner.
     - signoff ``spec`` rows ``slew_slower_edge``, ``supply_mid_code`` and ``gbw_spread`` of
       ``signoff/rfca_ota.toml``. On the schematic, in the signoff run of 2026-12-25 after the
       drawn diffusion, ``supply_mid_code`` is met at 269.6 uA (ss_125) and ``gbw_spread`` at
       3.74 % (ff_m40). With the slew bench and the floor codes from the simulated I_D8 (signoff
       run of 2026-12-25) ``slew_slower_edge`` is met at 29.02 V/us (fs) and ``gbw_spread`` at
       13.91 % (ff_m40, code 7). In the signoff run of 2026-12-25 on the extracted layout of the resized design they are
       met at 269.2 uA and 13.96 % (ff_m40, code 7), and ``slew_slower_edge`` at 27.79 V/us (fs).
   * - R2
     - high
     - Calibration that picks the least code for GBW alone lets the tail fall near 60 uA at
       ff/-40 C, so SR+ = I_D11 / (2 CL) drops near 15 V/us.
     - The fixed tail part alone carries at least 80 uA plus a margin at every corner, and
       ``size.tcl`` solves fixed part, unit, target, spread and mid-code current together.
     - Replaced by T5. ``size.tcl`` picks each corner's code with the tail floor and checks it
       (test ``size-budget-floor``), and ``calibrate.tcl`` picks no code under the floor code
       (test ``calibrate-pick-floor``). With the floor from the simulated I_D8 (U1) it picks
       code 7 at ff_m40, the floor code, with a tail of 108.75 uA, and the slew bench gives
       29.94 V/us there (signoff run of 2026-12-25 with the slew bench).
   * - R3
     - high
     - Equation (14) predicts SR-/SR+ = 5, but with M2 and M2a at I_D11 / 2 each the ratio is
       (k+1)/(k-1) = 2 at k = 3.
     - ``size.tcl`` predicts SR- with (k+1)/4; the comparison report gives 5, 2 and the measured
       ratio; the hand check holds the CMFB control node at its DC value.
     - Replaced by T4. ``size.tcl`` prints SR- by (k+1)/4 and by equation (14) at every corner,
       and the slew bench prints the measured SR- beside both bounds: SR-/SR+ is 1.97 to 2.32 at
       the five corners (signoff run of 2026-12-25 with the slew bench). The comparisons report
       is not written yet (pending ``delta:comparisons``).
   * - R4
     - high
     - Running the 16-code calibration in every OTA bench costs over 100 core-minutes for the OTA
       alone, past the 60-minute CI limit on 2 cores.
     - Only the loop bench sweeps the 16 codes, in one ngspice session; the other benches use a
       4-step successive approximation.
     - ``make test`` prints its wall time on every run, and each OTA bench prints its own
       (``loop_wall_s``, ``cmfb_wall_s``). The loop bench sweeps the 16 codes at both input ends
       in one ngspice session, and away from tt finds the typical code by a search of at most
       4 single-code runs; the CMFB bench finds its code by the same search (tests
       ``calibrate-search-agrees``, ``calibrate-run-typical``, ``cmfb-bench-code``). In signoff's run
       of ``rfca_ota`` by ``make test`` on 2026-12-25 a loop run took 28.7 s to 70.5 s and a CMFB
       run 17.4 s to 26.9 s, eight at a time, 40 runs in all; ``make test`` took 624 s.
       The README records the count of runs and the time of ``make test``. The slew bench finds
       its code by the same search; ``.ci/run`` with it took 922 s on two cores (commit 5753e54).
       The range, match and noise benches are not built yet (pending ``delta:benches``).
   * - R5
     - high
     - Benches written as CACE templates hold ``CACE{...}`` variables that signoff's ngspice runs
       cannot read.
     - Each bench is an xschem testbench netlisted to a plain deck with ``{vdd}``; a committed
       script derives the CACE templates.
     - The pair bench is built this way: ``make benches`` netlists ``pair_tb.sch`` into the plain
       deck that signoff ``spec`` runs, and test ``pair-deck-regenerated`` holds the committed
       deck to a fresh netlist. The OTA's ``loop``, ``cmfb`` and ``slew`` benches are built the
       same way; the ``cmfb`` bench runs its deck from ``benches/cmfb/cmfb.tcl`` on a copy of the
       netlist, and the ``slew`` bench from ``benches/slew/slew.tcl``.
       The other OTA benches and the CACE templates are not built yet (pending
       ``delta:benches``, ``delta:cace``).
   * - R6
     - high
     - Recycling mirrors drawn as cascode mirrors add four devices that the schematic lacks, and W
       per finger in the dict against total W in the schematic is a 4 times size error.
     - The recycling mirrors use the plain mirror form, and W in the dict is the device's total
       width with the finger width W / fingers.
     - The W convention is built: tests ``spec-finger-width-derived`` and ``emit-width-*`` check
       that the fingers of each device add up to W, and for the mirrors that the input adds up to
       W and the output to ratio times W. The recycling mirror is the catalogue cell
       ``nmos_mirror_x3`` in the plain form (``A`` and ``B`` only, no cascodes), and signoff
       ``lvs`` passes on it and on every catalogue pair in both kits. The OTA's schematic uses the
       plain mirror ``rfca_fold`` twice, and the ``rfca_ota`` layout passes signoff ``lvs``.
   * - R7
     - high
     - With the quad's n-well at VDD and the input common mode at 0.4 V, the tail has about 60 mV
       at ss/125 C; two stacked diodes for cascode bias need about 2.2 V.
     - The quad has its own n-well tied to the tail, trim bits switch gates, cascode gates come
       from wide-swing bias cells, and ``size.tcl`` states the input range and every margin.
     - ``size.tcl`` states the input common-mode range and prints Vds - Vdsat of M11, M1, M1a,
       M3, M5, M7 and M9 at every corner, at the chosen code and at code 15. The loop bench
       prints ``vds_margin_mv``, the least Vds - Vdsat of M11, a trim unit, M3, M4 and M5 to
       M10, at both input ends: the stretch row ``headroom`` is met on the schematic at each
       corner's calibrated code, 85.6 mV at sf (code 7) in the signoff run after the drawn
       diffusion. After extraction and in the crossing study it is not measured yet (pending
       ``delta:rfca_ota_stretch``, ``delta:crossing_study``).
   * - R8
     - high
     - With Gm held by calibration, DC gain follows Rout alone, and 0.5 um to 1 um cascodes give
       about 45 dB at ss/125 C against 60 dB.
     - ``size.tcl`` takes a gain target of at least 66 dB at ss/125 C and code 15, picks L from
       gm*rds tables at 125 C, and checks the non-dominant poles at 3 times GBW or more.
     - ``size.tcl`` picks the lengths of M3 to M10 by the gain at ss/125 C and code 15 from the
       gm/gds tables at 125 C (check ``gain_db``, test ``size-budget-gain``). ``dc_gain`` is met
       on the schematic at the calibrated codes, 68.15 dB at ss_125 (code 11) in the signoff run
       after the drawn diffusion, and 68.47 dB at ss_125 (code 11) in the signoff run of 2026-12-25 on the extracted layout of
       the resized design.
       The planted fault ``cascode_length`` (M5 to M8 at
       0.15 um) is caught by ``dc_gain/schematic`` in signoff's ``faults`` check, at 57.22 to
       58.74 dB over the five corners at their calibrated codes in the earlier run before the
       drawn diffusion.
   * - R9
     - high
     - The centroid, dummies and ring checks pass a cell with no devices, from a hierarchical
       ``.ext`` or from an empty cell saved after the tech failed to load.
     - Each check compares the layout with the dict's inventory, fails on zero and reads a
       flattened extraction; every Magic script checks ``tech name`` and exits 1.
     - Test ``build-tech-check`` runs the draw script with no tech and expects exit 1 and no
       file, and ``build-magic-error`` expects exit 1 on a Tcl error inside Magic. The dummies and
       ring tests read Magic's extraction of a flattened copy and compare it with the dict's
       inventory: tests ``check-*-ring_only`` (a well-formed extraction with no device),
       ``check-*-empty`` (a cell Magic does not extract), ``check-*-wrapper`` (a hierarchical
       cell, which passes after flattening) and ``check-ext-hierarchical`` (an unflattened
       extraction) cover the cases of the finding for both tests, and ``check-centroid-*``
       covers the centroid test in the same way.
   * - R10
     - medium
     - The SG13G2 fallback back end and the ngspice fallback of the benches are reached only when
       a tool is missing, so neither is ever run.
     - A make variable forces the klayout back end, CI builds part of the SG13G2 catalogue with
       it, validation adds the PCells' limits, and CI runs the Tcl reader on the ngspice fallback.
     - Not built yet (pending ``delta:klayout_fallback``, ``delta:cace``).
   * - R11
     - medium
     - The first work item held a dozen modules and about 20 hours, and the OTA layout was one
       item.
     - The order of work has 23 items of about 3 hours, the OTA layout in five.
     - The size of each issue; no test.
   * - R12
     - medium
     - ``make setup`` copying the shared lock into the project makes the lock compare a file
       with itself.
     - The locked files are copied once by hand and committed; nothing in CI names the shared
       folder.
     - signoff ``lock`` passes in every ``make test`` run of ``prims_sky130`` in the working
       copy. In a clone without the shared folder beside it, signoff reports ``lock`` as N/A,
       and no file of CI, the Makefile or the tests names that folder.

Second review
-------------

These cases were found by reading the plan; nothing was simulated for them. Both held for the
plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - covered by
   * - S1
     - The binary array had one gate ``G`` and four drains, yet the trim must switch each bit's
       gate between bias and the off rail. One common gate cannot set code 5, and a drain switch
       takes the tail's headroom. The array would pass its own rows and fail only when the trim is
       built.
     - The array takes ports ``G0 G1 G2 G3 S B D``, gates routed a bit and one common drain, and
       its bench selects bits by their gates.
     - Built: the catalogue arrays ``pmos_trim_4b`` and ``nmos_array_4b`` of both kits have the
       ports ``G0 G1 G2 G3 S B D`` (test ``emit-ports-*``), and the benches ``array`` and
       ``array_n`` set every code from 0 to 15 by putting the gates of the set bits on the bias
       line and the others on the off rail, which gives the rows ``array_weights`` and
       ``array_monotonic``. The fault ``trim_swap`` (bit 0 and bit 3 exchanged) fails
       ``array_monotonic`` in signoff's ``faults`` check, and in the OTA the fault
       ``ota_trim_swap`` (the nets of G0 and G3 exchanged at the trim array) fails
       ``gbw_monotonic``.
   * - S2
     - The stated input common-mode range of about 0.1 V to 0.4 V is never simulated at its ends.
       At 0.4 V with a high threshold the tail is left near 0.1 V, leaves saturation, and slew and
       GBW fall, while benches at one middle level pass.
     - The loop and slew benches run at both ends of the stated range at every corner, the worst
       figure is printed, and only a range that passed is published.
     - The loop and CMFB benches run at 0 V and 0.35 V, the ends that ``size.tcl`` states, at
       every corner and sample, and the calibration picks the code by the worse end and prints
       the worse figure of the two (tests ``loop-input-ends``, ``calibrate-report-worse-end`` and
       ``calibrate-worst-both-orders``). The slew bench runs at both ends too and takes the
       least slope over both ends and both edges.
   * - S3
     - A schematic study of the RFCA outside the project found that a CMFB of two plain
       differential pairs has about 0.14 V of linear range either way, so the output common mode
       sags in a large step, that resistive sensing costs 3 to 6 dB of gain, and that a
       common-mode current step overshot by about 30 %, near 40 degrees against the 45 degree row.
     - The CMFB must stay linear over the full swing and cost at most 1 dB of gain, and it gets
       its own loop bench at every corner.
     - The CMFB senses the outputs with lvt PMOS source followers and a resistive average, which
       load the outputs only with gates, and drives M9 and M10. Its bench ``cmfb`` breaks the
       loop at the control node at every corner, at the calibrated code: ``cmfb_phase_margin``
       is met on the schematic, 75.98 degrees at ff_m40 (code 5) and more elsewhere in the
       signoff run after the drawn diffusion. Test ``cmfb.test`` (run of 2026-12-25 before the
       drawn diffusion) holds the sensed common mode to the outputs' within 5 mV over a swing of
       1.6 Vpp at the five corners at code 8, finds the output common mode within 14 mV of its
       value at zero swing, the cost in differential gain against an ideal common-mode loop at
       -0.30 to 0.98 dB (limit 1 dB), and at least 16.1 dB of common-mode loop gain at full
       swing. After the drawn diffusion (``cmfb.test`` on 2026-12-25) the cost is -0.30 to
       0.15 dB at four corners and 1.20 dB at ss_125, where the output common mode sits 37 mV
       under VCM, so the 1 dB is not met there (listed miss ``cmfb-gain-cost``, pending
       ``delta:cmfb_gain_cost``); the sensing holds within 5 mV and the loop keeps 15.9 dB at full
       swing. With the 2 um VCN diode of 2026-12-26 the cost is -0.32 to 0.35 dB at the five
       corners (``cmfb.test``'s cost calculation, run of 2026-12-26), the test passes and the
       pending row is gone. The loop gain is held against ``size.tcl`` in ``loop.test``. The sag in a large
       step is the slew bench's ``cm_excursion_mv``: 136.8 to 197.4 mV at the five corners
       (signoff run of 2026-12-25 with the slew bench), over the stretch row's 100 mV (pending
       ``delta:rfca_ota_stretch``), and 127.7 to 191.3 mV in the signoff run of 2026-12-25 on the extracted layout of the resized
       design, and 118.7 to 179.6 mV in the signoff run of 2026-12-26 with the 2 um VCN diode.

Review of the OTA part
----------------------

One reviewer read the OTA part of the plan with small ngspice checks before it was built. Each
fix below is in the plan; T4 replaces the fix of R3 and T5 the fix of R2.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - high
     - A PMOS cascode biased from a diode of a quarter of its W/L leaves M9 at -15 to -27 mV of
       Vsd - Vdsat at all five corners, because body effect lowers the cascode's Vgs by 50 to
       60 mV; gain falls to 55 dB at tt. Tables swept without Vsb cannot see it.
     - Bias cells sized for at least 80 mV of Vds - Vdsat on the current source with body effect
       included, tables with a Vsb axis, and an ``.op`` check at the cascodes' real source
       voltage.
     - The tables have a Vsb axis (0, 0.2 and 0.4 V; test ``tables-*``). ``size.tcl`` sizes the
       bias diodes of VCN and VCP for 100 mV on M3 and M9 at every corner at code 15, with M5 and
       M7 looked up at their own source voltage, and refuses a design under 80 mV (check
       ``bias_*_margin_mv``, test ``size-budget-bias``). Test ``size-op`` biases the sized M1, M3
       and M5 at their predicted currents, M5 at its real source voltage, and holds gm, gds and
       Vdsat of ``.op`` to the tables within 10 %. On the schematic, the stretch row ``headroom``
       is met at 85.6 mV (sf, code 7) and ``dc_gain`` at 68.15 dB (ss_125, code 11) in the
       signoff run after the drawn diffusion, and at 92.8 mV (sf, code 7) and 68.47 dB
       (ss_125, code 11) in the signoff run of 2026-12-25 on the extracted layout of the resized
       design.
   * - T2
     - high
     - Equation (12) with ``.op`` gm predicts 53.9 MHz at tt and 45.9 MHz at ss/125 C against 50.5
       and 41.7 MHz simulated, so a trim unit sized from it is too small and code 15 reaches only
       about 0.91 of the target at ss/125 C.
     - An effective-Gm ratio from a small AC run of the sized core at tt and ss/125 C, code 13
       reaching the target at ss/125 C, and a sizing test against a simulated crossover within
       3 %.
     - ``size.tcl`` measures the ratio of the sized core's short-circuit Gm to equation (12) at
       tt and ss/125 C in ngspice and sizes with it; test ``size-crossover`` holds the predicted
       GBW to the crossover of an AC run of the sized core at tt within 3 %, and test
       ``loop-predicted-gbw`` holds the same model without the wiring allowance, which the
       schematic does not hold, to the loop bench at tt within 5 %. In the signoff run after the
       drawn diffusion the bench gives 59.28 MHz at code 8 against 58.42 MHz from the model
       without wiring (1.5 % under) and 56.28 MHz with it. At each corner's calibrated code the schematic
       meets ``gbw`` at 55.85 MHz or more in that run (ss_125, code 11, where ``size.tcl``
       planned code 13), and at 55.32 MHz or more (ss_125, code 11) in the signoff run of 2026-12-25 on the extracted
       layout of the resized design.
   * - T3
     - medium
     - Non-dominant poles at 3 times GBW allow 60.4 degrees, and 10 % more capacitance at nodes A
       and B after extraction gives 58.1 degrees, under the 60 degree row.
     - A phase margin predicted from the pole-zero model of both paths with a 10 % extraction
       allowance, at least 65 degrees.
     - ``size.tcl`` predicts the phase margin from both paths, the recycled one through A and B,
       with 10 % more capacitance at A, B and the outputs, and refuses a design under 65 degrees
       (check ``pm_deg``, test ``size-budget-pm``). On the schematic, in the signoff run after
       the drawn diffusion, the loop bench gives at least 70.04 degrees (ff_m40) and
       70.47 degrees over 30 samples at tt, and 67.00 degrees (ff_m40, code 7) and 67.09
       degrees over the samples in the signoff run of 2026-12-25 on the extracted layout of the
       resized design.
   * - T4
     - high
     - During slew M2a was found carrying 102 of 120 uA and M4 limited by the folding node, the
       falling slope decaying from 75 to 105 V/us down to 48 V/us, so a hand check of SR- passes
       or fails by where it measures.
     - SR+ is checked by hand against I_D8 / (CL + C_out) within 5 %, and SR- is reported between
       the (k+1)/4 and (3k+1)/4 bounds with the measured M4 current.
     - ``tests/slew.test`` holds the rising output's slope over the first 3 ns of the edge at tt
       to I_D8 / (CL + C_out) from the same netlist within 10 %, as V1 moved the check (26.13
       against 24.09 V/us in its run of 2026-12-25), and fails on the falling output's slope and
       on a doubled current. The slew bench prints SR- beside both bounds (65.68 to 74.18 V/us
       against 54.4 and 135.9 V/us at code 7). SR- with the measured M4 current and the
       comparisons report are not built yet (pending ``delta:comparisons``).
   * - T5
     - low
     - A fixed tail part of at least 80 uA with the T2 correction puts the code-8 current over
       300 uA.
     - Calibration picks the least code that meets both GBW and a tail floor of 80 uA plus a
       margin, and ``size.tcl`` states the floor code.
     - ``size.tcl`` states the floor (the tail whose SR+ into the loop's load is 20 V/us plus 5 %)
       and its code, picks
       every corner's code with it, and holds the code-8 current to 300 uA (checks
       ``tail_above_floor_ua`` and ``idd_mid_ua``, tests ``size-budget-floor`` and
       ``size-budget-idd``). ``calibrate.tcl`` takes the floor code from ``sizes.tcl`` and picks
       the least code from it up whose GBW reaches 55 MHz (tests ``calibrate-pick-floor`` and
       ``calibrate-floor``). On the schematic ``supply_mid_code`` is met at 269.6 uA (ss_125) in
       the signoff run after the drawn diffusion. U1 replaced the floor code by one a corner from
       the simulated I_D8, and ``slew_slower_edge`` is met at every corner, least 29.02 V/us at fs
       (signoff run of 2026-12-25 with the slew bench).

Review by random dicts
----------------------

A draw of 48 random pair dicts that validation accepted, 24 a kit, gave 16 clean cells of 24 on
each kit, and every failure came from D1 and D2 below. Later draws found D3 to D5. Each case of the finding is kept in
``tests/cases``: dicts that must build clean are under ``tests/cases/cells/KIT/`` and are signed
off in drc, lvs and pex by ``make check-cases`` on every CI run, and dicts that must be refused are
spec cases.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - high
     - A pair with ring ``none`` never built in either kit: with the ring went the only ``B``
       label, and the build stopped on "port B has no label in the layout".
     - Without a ring the body is tapped by bars above and below the rows, joined to the dummies
       by li straps and labelled ``B``. Bars at the row ends alone failed LU.3 on the long sky130A
       case, whose middle lies over 15 um from them. Bars above and below cannot reach the
       middle of a very tall finger (in a probe, fingers of 30 um failed LU.2 and LU.3 on sky130A,
       and PMOS fingers of 45 um failed LU.a on ihp-sg13g2), so validation refuses a finger whose diffusion lies at
       the kit's latch-up distance from the bars' contacts or farther.
     - The three dicts of the finding (``ring_none_pfet_long``, ``ring_none_nfet_ab``,
       ``ring_none_nmos_long``) and a quad at the least finger in each kit pass drc, lvs and pex
       with their abutted arrays in ``make check-cases``, as do the tallest fingers accepted
       (26.625 um in NMOS and PMOS on sky130A, 36.575 um in PMOS on ihp-sg13g2); the fingers one
       grid step taller are refused (``spec-fail-*-ring_none_too_tall``); the catalogue cell
       ``pmos_abba_noring`` of both kits passes in signoff; tests
       ``check-sky130A-ring-pmos_abba_noring-pmos_abba_noring`` (ring test n/a) and the dummies
       and centroid tests on the same layout.
   * - D2
     - high
     - ihp-sg13g2 fingers under about 0.55 um failed drc (M1.d and M2.d, the areas of the strip
       columns). At 0.30 um a strip could not hold its Via2, and below that not its contact, so lvs
       found the sources and drains unconnected.
     - Strip columns widen to meet their layer's minimum area, and validation refuses a finger
       under the stack that a strip must carry, 0.33 um on ihp-sg13g2, naming V2.a and M2.c1.
     - The three narrow dicts of the finding and the fingers of 0.30 and 0.325 um are refused
       (``spec-fail-ihp-sg13g2-*``); fingers of 0.33, 0.35, 0.40 and 0.50 um at L 0.5 um, and of
       0.33 um at L 0.13 um in NMOS and PMOS, pass drc, lvs and pex in ``make check-cases``; the
       catalogue cell ``nmos_ab_min`` of ihp-sg13g2 holds the least finger in signoff; tests
       ``row-columns-*`` and ``row-min-finger-*``.
   * - D3
     - high
     - A second draw, of 80 legal mirror, array, cascode and pair dicts in both kits, found ringed
       cells past the latch-up distance: tall fingers (a cascode pair of 42 um PMOS fingers on
       ihp-sg13g2, LU.a, and of 32 um fingers on sky130A, LU.2 and LU.3) and rows stacked in one
       ring (an ihp-sg13g2 PMOS array of seven rows). The latch-up check ran only for ring
       ``none``. A third draw found a sky130A pair of three 8 um rows in a ``ptap`` ring (LU.2).
     - A tap strip is drawn between rows wherever a row lies past the distance, in every gap of
       a cell whose centroid rests on one row pitch, and the distance to the ring's sides counts. A finger past it with
       taps on both sides is refused for every ring, naming the rule.
     - The tall fingers of the finding are refused (``spec-fail-*-latchup_cascode_tall``,
       ``spec-fail-sky130A-latchup_mirror_tall``), as are the cascode pairs one grid step past the
       tallest accepted (``spec-fail-*-latchup_cascode_past``); the tallest
       (``latchup_cascode_limit``), the seven-row array (``latchup_array_rows``), the three-row
       pair (``latchup_pair_rows``), a four-row quad (``latchup_quad_rows``) and seven rows
       between bars (``latchup_rows_noring``) pass
       drc, lvs and pex in ``make check-cases`` and the own checks; tests ``spec-strips-*`` and
       ``row-reach-*``.
   * - D4
     - medium
     - The same draw found an ihp-sg13g2 mirror of 11 um fingers, L 10 um and two dummies whose
       Metal1 dummy strap grew past 10 um both ways and ran 0.22 um from the dummy gate strap,
       where M1.f needs 0.6 um.
     - The kit tables name the wide-metal rules of the layers drawn (M1.f, M2.f, M3.f; met1.3b,
       met2.3b). The dummy strap is kept within the width, and a layout with any metal rectangle
       past it is refused.
     - ``wide_dummy_strap`` passes drc, lvs and pex in ``make check-cases``; tests
       ``spec-wide-strap`` and ``row-wide-*``.
   * - D5
     - high
     - A third draw, of 40 legal pair dicts aimed at common-centroid quads, built and passed LVS
       in every case, but 8 (4 a kit) failed the centroid test: in ``BAABBCCC/DDDAADDD/CCCBBAAB``
       each row holds three letters and gets two pad levels on one side and one on the other, so
       the rows stood at uneven pitch while validation counts them by index.
     - Where a common centroid rests on the row pitch, every row is drawn as tall as the
       tallest row on each side, so the rows keep one pitch. The centroid test is unchanged.
     - ``centroid_three_letters`` of both kits passes drc, lvs and pex in ``make check-cases``
       and the centroid test in ``make check-centroid``; tests ``spec-centroid-pitch``,
       ``spec-one-pitch`` and ``spec-strips-centroid``.

Before the fix, one sweep of finger widths was run with ``signoff run --only drc,lvs,pex`` on
pairs of both kits (2026-12-25; NMOS ABBA at L 0.5 um and at the kit's least L, PMOS ABBA at the
least L, each with its abutted array). On ihp-sg13g2, fingers of 0.33 to 0.35 um failed M1.d and
M2.d and fingers of 0.40 to 0.50 um failed M2.d, as the finding says, while 0.55 um and up passed.
On sky130A, fingers of 0.42, 0.425, 0.45, 0.50, 0.55 and 0.60 um all passed drc, lvs and pex, so
sky130A does not have the defect. After the fix the same sweep, with a PMOS quad with ring ``none``
at each width added, passed on both kits (120 cells with their arrays).

Review of the layout part
-------------------------

One reviewer read the layout part of the plan before it was built, with one operating point, five
cell extractions and one schematic simulation of slew, swing and noise outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - U1
     - high
     - The tail floor assumed I_D8 = I_D11 / 2. At ff/-40 C, code 5, M4's drain sits at 0.33 V
       against its diode's 0.69 V, and M9 carries 37.5 uA instead of 43.75 uA, so
       I_D8 / (CL + C_out) is 18.5 V/us on the schematic.
     - The floor comes from the simulated I_D8 at each corner and an output load that includes
       the extracted cells, and ``size.tcl`` states the floor code at each corner.
     - The output load of ``size.tcl`` holds the group cells' junctions and a wiring allowance of
       60 fF a side (U2). ``size.tcl`` runs an operating point of the sized core at every code
       and corner, takes the lesser of I_D7 and I_D8 (0.88 of I_D11 / 2 at ff_m40 to 0.93 at
       ss_125) and states each corner's floor code, the least whose I_D8 / (CL + C_out) reaches
       21 V/us: 6 at tt, ss_125, sf and fs and 7 at ff_m40 (tests ``size-slew-floor``,
       ``size-output-current``, ``size-output-floors``). ``calibrate.tcl``, the CMFB bench and
       the slew bench search from their corner's floor (tests ``calibrate-floor*``), so ff_m40
       moved from code 5 to 7. The slew bench gives at least 29.02 V/us (fs) and 29.94 V/us at
       ff_m40; ``tests/slew.test`` holds the first slope at tt to I_D8 / (CL + C_out) within
       10 % (26.13 against 24.09 V/us). In the signoff run of 2026-12-25 on the extracted layout of the resized design the row is
       met at 27.79 V/us (fs, code 7).
   * - U2
     - medium
     - The primitives' SPICE gave no ``ad``, ``as``, ``pd`` or ``ps``, so the schematic held no
       junction capacitance in any group cell. Extraction adds 70 fF at B against 11 fF allowed,
       40 fF at A against 36 fF, and about 80 fF a side at the outputs.
     - Every finger's SPICE carries its drawn diffusion, and the allowance is stated in fF a node
       from the cells' extraction.
     - Every finger and dummy of both kits carries its drawn diffusion; ``tests/diffusion.test``
       holds the sums on every net of four cells a kit to ``signoff extract`` within 1 %. The
       junction tables (``tables-junction-*``) are held to an AC run and to ``capbd`` of a
       cascode finger. ``size.tcl`` adds each node's junction from the group cells' geometry and
       a wiring allowance at A, B and each output. The cells' extraction plus 10 fF of estimated
       routing first gave 45, 50 and 60 fF; the drawn layout held 56.7, 50.7 and 74.1 fF, so the
       allowance was raised to 59, 53 and 76 fF and the design sized again (the input quad grew
       from 7 um to 7.5 um). ``tests/wiring.test`` extracts the layout on every CI run and fails
       when an allowance falls under the extracted wiring or stands more than 5 fF above it, which
       holds the tail floor's output load as well. ``size-crossover`` holds the prediction to an
       AC run of the core built from the same cells. ``gbw`` and ``phase_margin`` are met in
       the signoff run of 2026-12-25 on the extracted layout of the resized design.
   * - U3
     - high
     - Three benches of 30 samples for offset, CMRR and PSRR, each with its own code search, put
       CI on two cores past 60 minutes once extraction slows every run.
     - The locked rows read one bench, ``match``, and the first extracted loop run is timed in
       both extraction modes.
     - The locked specification names ``match.vos_mv``, ``match.cmrr_db`` and
       ``match.psrr_db``, and the bench ``match`` measures all three of a sample in one ngspice
       session, 30 runs (signoff run of 2026-12-26: 8.5 to 25.4 s a sample; offset sigma
       4.41 mV, least CMRR 69.70 dB and PSRR 79.73 dB; ``tests/match.test``). The loop bench at tt ran in 14.7 s on the ``"c"`` extraction and
       1416.9 s on the ``"rc"`` extraction, 96 times slower, so the configuration takes ``"c"``.
       ``make test`` prints its wall time on every CI run.
   * - U4
     - high
     - Pointing the configuration at the layout before the benches and faults follow it breaks
       the landing: the loop bench reads ten schematic device names, and the trim-swap patch
       edits only the schematic.
     - The benches' device reads and both OTA faults move to the layout in the same landing as
       the layout.
     - The loop bench names its margin devices by role (``%M11%`` and the rest), and
       ``calibrate.tcl`` finds each by its model, gate net and the nets of its drain and source,
       in the hierarchical schematic and in the flat extraction alike (tests ``layout-roles-*``).
       The CMFB bench moves M9 and M10 off CMC by their nets in any case and with ``NET__n``
       pieces (``layout-split-extracted`` on a real extraction, ``layout-piece``). Every node-set
       net is labelled in the layout, and ``tests/nodeset.test`` reads the extraction.
       ``ota_trim_swap`` now changes
       the wiring that ``layout.tcl`` reads as well as the schematic. In the signoff run of
       2026-12-25 on the extracted layout every bench ran, lvs matched, and ``faults`` caught both
       planted faults.
   * - U5
     - medium
     - Every PMOS cell draws its n-well 0.18 um past its abutment box, so abutting a cell with
       its well on VDD to the input quad (well on T) shorts T to VDD.
     - ``place.tcl`` refuses to abut cells whose wells are on different nets and keeps the well
       spacing plus both overhangs between them.
     - ``place.tcl`` refuses it (``well_problems``, and ``abut`` given a kit), and
       ``layout.tcl`` stops on any pair. ``tests/place.test`` places two followers on different
       well nets at the spacing plus both overhangs and one 5 nm step closer, side by side and
       stacked, in both orders. The OTA's layout is clean in signoff drc and lvs.
   * - V1
     - high
     - The slew of each output was to be measured without a window. The common mode moves 145 to
       201 mV during a step, so each output's own slope is under the row while its peak is 20 to
       42 % above I_D8 / (CL + C_out).
     - The slew of an edge is the average slope over the window in which the differential output
       moves from 10 % to 90 % of its step; the bench also prints the peak slope, each output's
       own slope, the settling and the common-mode excursion (stretch row ``cm_excursion``).
     - The slew bench measures each edge over that window and prints the rest
       (``tests/slew_measure.test`` holds the window and slope code to made-up waveforms). In the
       signoff run of 2026-12-25 with the slew bench the row's figure is 29.02 to 37.60 V/us, each
       output's own slope 9.19 to 15.49 V/us, the peak slope up to 101.4 V/us and the common-mode
       excursion 136.8 to 197.4 mV, over the stretch row's 100 mV (pending
       ``delta:rfca_ota_stretch``).
   * - V2
     - medium
     - The swing at which the gain falls 3 dB is 0.95 Vpp at tt and 0.41 Vpp at ss/125 C against
       the 1.6 Vpp stretch row, and the input noise is 38 nV/sqrt(Hz) at 1 MHz against
       15 nV/sqrt(Hz), 87 % of it from the folding mirror.
     - The range bench sets VCN and VCP for the swing, and the noise bench reports each group's
       share. Both rows stay stretch rows.
     - The benches ``range`` and ``noise`` run on the extraction at every corner. In the signoff
       run of 2026-12-26 before any attempt the swing was 0.388 Vpp at ss_125 (M5 171 mV, M3
       352 mV at rest) and the density 43.07 nV/sqrt(Hz) at ss_125, 87.7 % from the folding
       mirror. The 0.5 um VCN diode stood up to 0.13 V above the tables at ss_125; with a 2 um
       diode fed 20 uA (kept) the swing is 0.569 to 1.383 Vpp and every binding row is met
       (signoff run of 2026-12-26, SIGNOFF PASS). The folding mirror at gm/Id 12 raised the
       density at every corner on the schematic and was undone. Both rows stay missed (pending
       ``delta:rfca_ota_stretch``). Tests ``range-hand-edges``, ``range-hand-sense``,
       ``range-gain-loop``, ``noise-quad-hand``, ``noise-groups-add-up`` and ``noise-open-loop``.

Review of the second random draw
--------------------------------

A draw of 120 legal dicts of every primitive in both kits, with a closing note on the benches,
gave the two findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - high
     - The loop and CMFB benches start every operating point from a node set of 17 nets inside
       ``xdut``. An extracted netlist that renames or splits CMS loses that node set with only a
       warning ("Nodeset on non-existent node"), and the overflow at the crossing ss, 27 C, low
       R and C comes back.
     - The layout labels every node-set net on metal in the top cell, and a test holds each
       node-set name against the netlist that the bench runs on.
     - ``tests/nodeset.test`` reads every ``.nodeset`` line of every bench and holds each name to
       the inner nets of ``rfca_ota`` (loop bench) or of the split ``rfca_ota_cm`` (CMFB bench),
       or to the bench's own nets. It fails on CMS renamed in a copy of the netlist, on a name
       that is a port of the block, on a net the bench lacks and on four garbled lines. Since the
       configuration names the layout, the test reads the layout's extraction by ``signoff
       extract`` (and fails when the layout cannot be extracted). The layout labels every net on
       metal in the top cell. ``tests/convergence.test`` still runs on the schematic.
   * - W2
     - medium
     - A sky130A row of three or more letters with L from 0.215 to 0.245 um (``ABBDDCCA``, W
       7.76 um, 4 fingers) failed npc.1, and npc.2 at 0.215 um. Magic grows NPC around the pads of
       two levels and bridges it across the staggered pads of neighbouring gates, and the bridge
       left a notch 0.22 um wide.
     - The pad levels stand far enough apart that the NPC of two levels keeps its spacing.
     - The kit table holds the NPC enclosure (licon.15) and spacing (npc.1, npc.2), and the level
       pitch keeps the poly contact plus both enclosures plus the spacing (0.64 um on sky130A,
       up from 0.5 um). The reproducer ``npc_staggered_quad`` and the one-row cases at L 0.215,
       0.23 and 0.245 um (``npc_staggered_row_L0p215``, ``_L0p23``, ``_L0p245``) pass drc, lvs and
       pex with their abutted arrays in ``make check-cases``. Built with the library before the
       fix, the same four cells and their arrays failed npc.1 in every cell and npc.2 at
       0.215 um. After the fix a sweep of the one-row case from L 0.15 to 0.30 um in 5 nm steps,
       NMOS with ring ``ptap`` and PMOS with ring ``none``, passed drc in all 124 cells and
       arrays (``signoff run --only drc`` on 2026-12-25, outside CI).
