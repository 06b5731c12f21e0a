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
     - signoff ``spec`` rows ``slew_slower_edge``, ``supply_mid_code`` and ``gbw_spread``. Not
       built yet: the OTA configuration does not exist (pending ``rfca_ota:spec:*`` rows).
   * - R2
     - high
     - Calibration that picks the least code for GBW alone lets the tail fall near 60 uA at
       ff/-40 C, so SR+ = I_D11 / (2 CL) drops near 15 V/us.
     - The fixed tail part alone carries at least 80 uA plus a margin at every corner, and
       ``size.tcl`` solves fixed part, unit, target, spread and mid-code current together.
     - ``slew_slower_edge`` at ff_m40 and a ``size.tcl`` budget test. Not built yet (pending
       ``delta:sizing``).
   * - R3
     - high
     - Equation (14) predicts SR-/SR+ = 5, but with M2 and M2a at I_D11 / 2 each the ratio is
       (k+1)/(k-1) = 2 at k = 3.
     - ``size.tcl`` predicts SR- with (k+1)/4; the comparison report gives 5, 2 and the measured
       ratio; the hand check holds the CMFB control node at its DC value.
     - The slew hand check at tt and the comparisons report. Not built yet (pending
       ``delta:comparisons``).
   * - R4
     - high
     - Running the 16-code calibration in every OTA bench costs over 100 core-minutes for the OTA
       alone, past the 60-minute CI limit on 2 cores.
     - Only the loop bench sweeps the 16 codes, in one ngspice session; the other benches use a
       4-step successive approximation.
     - ``make test`` prints its wall time on every run. The OTA benches are not built yet, so their
       run times are not measured (pending ``delta:benches``).
   * - R5
     - high
     - Benches written as CACE templates hold ``CACE{...}`` variables that signoff's ngspice runs
       cannot read.
     - Each bench is an xschem testbench netlisted to a plain deck with ``{vdd}``; a committed
       script derives the CACE templates.
     - The pair bench is built this way: ``make benches`` netlists ``pair_tb.sch`` into the plain
       deck that signoff ``spec`` runs, and test ``pair-deck-regenerated`` holds the committed
       deck to a fresh netlist. The OTA benches and the CACE templates are not built yet
       (pending ``delta:benches``, ``delta:cace``).
   * - R6
     - high
     - Recycling mirrors drawn as cascode mirrors add four devices that the schematic lacks, and W
       per finger in the dict against total W in the schematic is a 4 times size error.
     - The recycling mirrors use the plain mirror form, and W in the dict is the device's total
       width with the finger width W / fingers.
     - The W convention is built: tests ``spec-finger-width-derived`` and ``emit-width-*`` check
       that the fingers of each device add up to W, and signoff ``lvs`` passes on every catalogue
       pair. The mirror and ``rfca_ota`` LVS are not built yet.
   * - R7
     - high
     - With the quad's n-well at VDD and the input common mode at 0.4 V, the tail has about 60 mV
       at ss/125 C; two stacked diodes for cascode bias need about 2.2 V.
     - The quad has its own n-well tied to the tail, trim bits switch gates, cascode gates come
       from wide-swing bias cells, and ``size.tcl`` states the input range and every margin.
     - Stretch row ``headroom``, the ``size.tcl`` margin output and the crossing study. Not built
       yet (pending ``delta:sizing``, ``delta:crossing_study``).
   * - R8
     - high
     - With Gm held by calibration, DC gain follows Rout alone, and 0.5 um to 1 um cascodes give
       about 45 dB at ss/125 C against 60 dB.
     - ``size.tcl`` takes a gain target of at least 66 dB at ss/125 C and code 15, picks L from
       gm*rds tables at 125 C, and checks the non-dominant poles at 3 times GBW or more.
     - ``dc_gain`` at ss_125 and the cascode-L fault. Not built yet (pending
       ``delta:fault_cascode_length``).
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
     - Not built yet: the rule stands in the library notes and in the pending row
       ``delta:array``.
   * - S2
     - The stated input common-mode range of about 0.1 V to 0.4 V is never simulated at its ends.
       At 0.4 V with a high threshold the tail is left near 0.1 V, leaves saturation, and slew and
       GBW fall, while benches at one middle level pass.
     - The loop and slew benches run at both ends of the stated range at every corner, the worst
       figure is printed, and only a range that passed is published.
     - Not built yet: pending row ``delta:input_range``.
