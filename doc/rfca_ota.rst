Recycling folded-cascode OTA
============================

The OTA is the fully differential recycling folded cascode of the review's Fig. 8 on sky130A
1.8 V devices, with CL of 2 pF on each output. A PMOS input quad (M1, M2, M1a, M2a) shares the
tail M11 and sits in its own n-well tied to the tail node. M1 and M2 feed the folding nodes X and
Y. M1a and M2a feed the NMOS diodes M3a and M4a, which drive the folding-node sources M4 and M3 at
k = 3 times their current, cross-connected so that the recycled current adds to the main one.
NMOS cascodes M5 and M6 (gate VCN) and PMOS cascodes M7 and M8 (gate VCP) carry the output
current up to the top sources M9 and M10, whose gates the common-mode feedback drives. M1 and M1a
take INP, M2 and M2a take INN, and OUTN lies on the M5 side.

Every current follows the tail current I_D11, which the trim sets. With I = I_D11 / 4 in each
input device:

======================= =============== ==================================================
branch                  current         devices
======================= =============== ==================================================
input quad              I each          M1, M2, M1a, M2a
recycling diodes        I each          M3a, M4a
folding sources         3 I each        M3, M4
cascodes and sources    2 I each        M5 to M10 (I_D8 = I_D11 / 2)
core from VDD           2 I_D11         tail plus both top sources
======================= =============== ==================================================

Sizing
------

``blocks/rfca_ota/size.tcl`` sizes the core from the gm/Id tables of ``tables/sky130A``
(``make tables``), which ngspice sweeps of nfet_01v8 and pfet_01v8 give at L from 0.35 um to
4 um, |Vds| of 0.3 to 1.1 V, Vsb of 0 to 0.4 V and the five corners. It writes
``blocks/rfca_ota/sizes.tcl`` (``make sizes``), which the schematic and the layout will read.
The script works in this order:

* The tail is built from one PMOS finger family of 1.25 uA a finger at L 1 um: the reference
  diode on IBIAS (10 uA), the fixed part, the trim unit (bit i has 2^i units) and the sources of
  the bias cells. The trim therefore moves the tail in whole fingers.
* The input width, the fixed part and the unit are searched together. At every corner the code is
  the least whose GBW reaches the target and whose tail reaches the floor. A design must reach the
  target at ss/125 C by code 13, keeping two codes in reserve, and keep the code-8 supply current
  within 300 uA. Of those, the script takes the least GBW spread and then the least current.
* The lengths and gm/Id of the folding mirror, the cascodes and the top sources are searched over
  a small set. The script keeps the least gate area that meets the gain target of 66 dB at
  ss/125 C and code 15 (with 0.5 dB kept in hand) and every other budget.
* The bias diodes of VCN and VCP are sized last, each the strongest diode that leaves 100 mV of
  Vds - Vdsat on M3 under M5 and on M9 under M7 at every corner at code 15, where the current is
  greatest. The cascodes are looked up at their own source voltage, so their body effect is in the
  margin (finding T1).
* Equation (12) counts Gm = gm2 + k gm1a. The script measures the sized core's short-circuit Gm in
  an AC run at 100 kHz at tt and ss/125 C, and sizes again with the measured ratio until the
  design meets every budget with the ratio measured on itself (finding T2).

The GBW target is 55 MHz, 10 % above the row, and GBW is the crossover of a pole-zero model of
both paths: the main current passes the folding node B, and the recycled current passes the diode
node A and then B, because B is the cascode's source. The loop's load is CL, the outputs' own
capacitance and the gate capacitance of the opposite input, which unity feedback puts on each
output. A, B and the outputs carry 10 % more capacitance than the tables give, for extraction, and
the predicted phase margin must be at least 65 degrees (finding T3). The tail floor is the tail
whose SR+ = I_D11 / (2 (CL + C_out + C_in)) is 20 V/us plus 5 %, and every corner's code meets it
(finding T5).

The script refuses a design that misses any of these budgets, and says which and by how much.

Current plan
------------

The plan below is the run of ``make sizes`` on 2026-12-25. Its choice was L 1 um at gm/Id 14
for the folding mirror, L 0.7 um at gm/Id 14 for both cascodes and L 1 um at gm/Id 12 for the top
sources, each gm/Id at tt and code 8. Currents are at code 8 (I_D11 = 113.75 uA).

=============================== ========= ========= ============= =========
branch                          current   device    W / L (um)    fingers
=============================== ========= ========= ============= =========
input quad M1, M2, M1a, M2a     28.44 uA  pfet_01v8 7.00 / 0.5    4
recycling diodes M3a, M4a       28.44 uA  nfet_01v8 15.30 / 1     4
folding sources M3, M4          85.31 uA  nfet_01v8 45.90 / 1     12
NMOS cascodes M5, M6            56.88 uA  nfet_01v8 20.73 / 0.7   6
PMOS cascodes M7, M8            56.88 uA  pfet_01v8 97.30 / 0.7   20
top sources M9, M10             56.88 uA  pfet_01v8 85.41 / 1     18
reference diode MREF on IBIAS   10 uA     pfet_01v8 15.12 / 1     8
fixed tail M11                  43.75 uA  pfet_01v8 66.15 / 1     35
trim unit MTRIM                 8.75 uA   pfet_01v8 13.23 / 1     7
VCN diode MBN and its source    5 uA      nfet_01v8 0.50 / 4, fed by 4 tail fingers
VCP diode MBP and its sink      5 uA      pfet_01v8 3.00 / 4, drained by an NMOS mirror
=============================== ========= ========= ============= =========

The tail is 43.75 uA plus 8.75 uA a code, from 43.75 uA at code 0 to 175 uA at code 15. The
floor is 87.15 uA, reached at code 5. The VDD current budget at code 8 is 272.5 uA: 227.5 uA in the
core, 15 uA in the bias cells and 30 uA held for the CMFB, whose design draws 27.05 uA of it. The
input common mode may lie from 0 V to 0.35 V, where every corner at its code keeps 50 mV of
Vds - Vdsat on M11, M1 and M1a.

Predicted figures
-----------------

From the same run, at each corner's code (gain also at code 15, where the gain target is set).
SR+ is I_D11 / 2 over CL and the outputs' own capacitance. SR- is given by the plan's analysis,
(k+1) I_D11 / (4 CL), and by equation (14), (3k+1) I_D11 / (4 CL), which bound the measured value.

======= ==== ======= ======= ======= ======= ====== ======= ======= ======= ====== ======
corner  code I_D11   GBW     gain    gain    PM     SR+     SR-     SR-     A/GBW  B/GBW
             (uA)    (MHz)   (dB)    code 15 (deg)  (V/us)  (k+1)/4 eq. 14
======= ==== ======= ======= ======= ======= ====== ======= ======= ======= ====== ======
tt      8    113.75  57.68   74.24   70.64   72.23  27.97   56.88   142.19  2.77   18.22
ss_125  12   148.75  56.62   68.37   66.90   72.97  36.54   74.38   185.94  2.92   18.60
ff_m40  5    87.50   56.98   77.37   73.88   71.65  21.53   43.75   109.38  2.66   17.98
sf      8    113.75  57.65   74.26   70.68   72.31  27.96   56.88   142.19  2.78   18.59
fs      8    113.75  57.68   74.22   70.59   72.16  27.98   56.88   142.19  2.77   17.91
======= ==== ======= ======= ======= ======= ====== ======= ======= ======= ====== ======

The GBW spread over the corners is 1.8 %. The diode node A lies at 2.7 to 2.9 times GBW, under
the three times of the first plan; finding T3 replaced that rule by the predicted phase margin,
which is at least 71.7 degrees with the extraction allowance. The measured Gm ratio was 0.900 at tt and 0.893 at
ss/125 C, so about 10 % of the Gm that equation (12) counts is lost, against the 6 to 9 % of
finding T2. The least Vds - Vdsat of M3 under M5 is 143 mV (ff/-40 C, code 15) and of M9 under M7
109 mV (ff/-40 C, code 15).

The predictions were held to ngspice at tt in ``tests/size.test`` (2026-12-25):

* Biased at their predicted currents and terminal voltages, the sized M1, M3 and M5 gave gm of
  216.2, 1190.8 and 793.9 uS against 223.2, 1194.5 and 796.3 uS from the tables, gds of 2.23,
  14.53 and 6.53 uS against 2.37, 13.27 and 6.13 uS, and Vdsat of 233, 119 and 121 mV against
  227, 117 and 120 mV. M3's gds is 9.5 % above the table, at the edge of the test's 10 %, so the
  predicted gain is about 0.8 dB optimistic there.
* An AC run of the sized core with CL and an ideal common-mode loop crossed 0 dB at 59.53 MHz,
  against 58.71 MHz from the pole-zero model (1.4 % lower). Equation (12) with the Gm ratio alone
  gives 62.4 MHz, 4.8 % above the crossover, because A lies under three times GBW; the script
  therefore predicts GBW from the pole-zero model.

Schematic
---------

``blocks/rfca_ota/schematic.tcl`` (``make schematic``) types the schematic ``rfca_ota.sch``, its
symbol and the dicts of the matched groups out of ``sizes.tcl``; all of them are committed and say
that they are generated. ``make ota`` builds the groups with the library and netlists the
schematic with xschem into ``build/rfca_ota/rfca_ota.spice``, the groups' subcircuits appended.
Each matched group is an instance of a primitive, so its dummies are in the schematic as they
will be in the layout:

=============== ================= ========================================= =================
cell            primitive         devices                                   pattern
=============== ================= ========================================= =================
``rfca_quad``   pair (CC quad)    M1, M2, M1a, M2a in their own n-well on T AABBCCDD/DDCCBBAA
``rfca_fold``   mirror, plain, 3  M3a and M4, and again M4a and M3          BBBAABBB, 2 rows
``rfca_ncas``   cascode           M5 and M6, gate VCN                       AAABBBBBBAAA
``rfca_pcas``   cascode           M7 and M8, gate VCP                       two rows of 20
``rfca_src``    pair              M9 and M10, both gates on CMC             ABBA
``rfca_trim``   array, 4 bits     the trim, 7 fingers a unit                7 rows of 15
=============== ================= ========================================= =================

The cascode pairs needed a primitive of their own, ``cascode``: two devices on one gate with
sources and drains apart, so the diffusion breaks wherever the device changes. Where L is under
the spacing of two diffusions, a break is two slots around an empty strip; the cascode pairs and
cascoded mirrors of both kits can therefore be drawn at the kit's least L.

The other devices are the kit's, with their fingers as parallel devices: the tail's fixed part
M11 and the reference MREF, the bias cells, the CMFB and the trim switches. Every finger of the
tail family (MREF, M11, the trim units, MPN, MPP and the followers' sources) is 1.89 um by 1 um.

Bias and trim
-------------

``IBIAS`` feeds the reference diode MREF, whose gate is the tail family's bias. MPN sources 5 uA
into the VCN diode MBN. MPP sources 5 uA into the NMOS diode MNR, which MNS copies as the sink of
the VCP diode MBP. ``size.tcl`` sized both diodes for 100 mV of Vds - Vdsat on M3 and M9 at every
corner (finding T1). Each trim bit i has an NMOS switch that puts its gates on ``IBIAS`` while
``TRIMi`` is high and a PMOS switch that puts them on VDD while it is low; the gates carry no DC
current, so the switches need no size beyond the least.

Common-mode feedback
--------------------

The output common mode is sensed by lvt PMOS source followers of OUTP and OUTN, each in its own
n-well tied to its source, and averaged by two xhigh-po resistors of about 400 kohm (node
CMS). A third follower copies VCM (node SR). The followers load the outputs only with their
gates, so the CMFB costs no differential gain at DC. They stay linear from 0.5 V to 1.3 V on
each output because a lvt PMOS follower needs little |Vgs|: 0.09 V to 0.28 V at 1 uA at tt,
ss/125 C and ff/-40 C for W 5 um to 20 um at L 0.35 um, in a design probe of 2026-12-25 that was
not kept.
An NMOS pair (MEA on CMS, MEB on SR) compares them. MEB's drain is the control node CMC, the gate of the diode MD: 4 of the
18 fingers of M9, cascoded by MDC at the same share of M7 so that MD sits at M9's drain voltage.
M9 and M10 therefore carry 4.5 times MD's current.

MD's current must follow the trim code, as M9's does. Three quarters of it come from the fixed
sinks MFA and MFB, and the error pair's tail is MTA and MTB; all four are copies of the folding
mirror's input fingers, gated by A and AA in equal parts, so that their sum follows I_D11 and
carries no differential signal. At balance MEB brings the last quarter.

Two designs were tried first and dropped:

* Pseudo-resistors of off NMOS devices from each output to a MiM-coupled sense node: in a probe
  run the sense node settled at 0 V and the outputs at a rail, since nothing but the off
  devices set the node's DC level.
* Two lvt NMOS pairs comparing each output with VCM (a differential difference amplifier): the
  pairs are linear over only about 0.2 V on each output, because the tail sits at VCM - Vgs and
  the pairs' overdrive cannot grow past about 0.2 V. In a DC sweep at tt with 0.4 V on each
  output, the output common mode fell by 166 mV (design probe of 2026-12-25, not kept).

The CMFB current is 27.05 uA at code 8: 3.75 uA in each follower, 12.6 uA in MD and 3.2 uA in
MEA. Its loop has its pole at the outputs and the second at CMC, where gm of MD meets the gates of
M9, M10 and MD; the unity-gain frequency is held near 4 MHz, about a sixth of that pole.

Benches
-------

Both benches are xschem testbenches netlisted to plain decks (``make benches``), run by signoff
on the schematic netlist at the five corners and, for the loop bench, over 30 mismatch samples at
tt. The OTA is in unity-gain differential feedback through E sources that feed half the output
difference to the inputs around their own common mode, so the input common mode is set apart from
the outputs'. Each bench runs at both ends of the stated input range, 0 V and 0.35 V, and prints
the worse figure of the two (finding S2). Both run at the trim code that the calibration picks at
the same corner and sample.

* ``loop`` breaks both feedback paths with Tian's probe, balanced: a voltage injection and a
  current injection, from which the loop gain follows by Middlebrook's formula. Its deck sweeps
  the 16 codes, and ``blocks/rfca_ota/calibrate.tcl``, which signoff runs as the bench's command,
  picks the code and prints ``trim_code``, ``gbw_monotonic``, ``gbw_spread_pct``,
  ``dc_gain_db`` (at 10 Hz), ``gbw_mhz``, ``pm_deg``, ``idd_ua`` (the VDD current less the 10 uA
  reference) and ``vds_margin_mv``, the least Vds - Vdsat of M11, a trim unit, M3, M4 and M5 to
  M10, all at that code, and ``idd_mid_ua`` at code 8.
* ``cmfb`` (``benches/cmfb/cmfb.tcl``) copies the netlist with the gates of M9 and M10 moved from
  CMC to a net of their own, CMG, and breaks the common-mode loop between CMC and CMG with Tian's
  probe. It prints ``trim_code``, ``dc_gain_db``, ``ugf_mhz`` and ``pm_deg``.

Each prints its wall time (``loop_wall_s``, ``cmfb_wall_s``). In the run below, with eight runs
at a time on this machine, a loop run took 28.7 s to 70.5 s and a CMFB run 17.4 s to 26.9 s, 40
runs in all.

Calibration
-----------

The loop bench's control block sets each code by altering the sources of the trim pins, and at
each code runs the operating point and Tian's two AC runs at both input ends, all in one ngspice
session, so every code sees the same mismatch sample. We alter the sources rather than use
``alterparam`` and ``reset``, because each ``reset`` reads the model library again, about 1.7 s a
code; altered sources leave the parsed sample untouched.

Every operating point of the loop and CMFB benches starts from a node set of the operating point
at tt, code 7 (outputs, folding and cascode nodes, bias and CMFB nodes, rounded to 10 mV). In the
signoff run of 2026-12-25 the first Newton run from it converged in every operating point at tt,
ss_125 and fs and in the 30 samples; at sf 30 and at ff_m40 54 of the 96 operating points of the
sweep fell back to dynamic gmin stepping from the node set, which ran clean, and the figures are
those of the earlier runs to the digits quoted below. Starts from 0 V failed for a reason of the
kit's model. CMS, where the two CMFB resistors meet,
has no DC path but them, and the body of the xhigh-po resistor is a behavioural resistor whose
voltage coefficient, ``1 - bp2 + bp2 * sqrt(1 + (bq2 * |V| * Efac)^2)`` with ``bp2 = -0.1228``,
turns its resistance negative past about 660 V (W 0.35 um, L 70 um). A homotopy that lets CMS run
away therefore finds no restoring current:

- A first Newton run from 0 V overflowed the model at ff_m40 (code 15) and in three of the 30
  samples in the first signoff run of the sweep.
- Dynamic gmin stepping (``option noopiter``, the next start we used) overflowed it at ss, 27 C,
  with low resistors and capacitors, at code 3 and the 0 V input end, where the iterate reached
  about 2e171 V across ``xrn`` (``Error: 2.60681e+169, 2 out of range for ^``).
- Source stepping (``option noopiter gminsteps=0``), tried next, ran clean at that crossing but
  in sample 14 at tt accepted a false point at code 5 (loop gain 9.6 dB, supply current
  -333 uA), and gmin stepping from the node set accepted one at tt, codes 8 and 10, with CMS at
  -6.6e14 V. ngspice accepts such a point because its tolerance is relative to the node voltage.

An error line still voids a run. ``tests/convergence.test`` runs code 3 at the crossing from
dynamic gmin stepping without the node set and expects the run to fail on the overflow, runs it
from the bench's node set and expects both ends, and runs the loop bench through ``signoff sim``
with ``tests/cases/rfca_ota/ss_27_low.toml``, which adds the crossing as a corner.

``calibrate.tcl`` reads one line for each code and input end and takes each code's GBW at the
worse end. It picks the least code whose GBW reaches 55 MHz, the row's 50 MHz and a guard of
10 % for extraction and for the benches that find the code again by search, and that is not
below the floor code 5 that ``size.tcl`` states (finding T5). ``size.tcl`` sized the trim for the
same 55 MHz. When no code reaches it, the script prints ``trim_code = -1`` and ``gbw_mhz = 0``,
and ``gbw_spread_pct`` is left out, so that both rows fail. ``gbw_monotonic`` is 1 when GBW rises
strictly with the code at each input end.

The spread is taken against the typical corner on the same netlist. Where signoff's corner is not
tt, the script rewrites signoff's header for tt (process, resistor and capacitor corners,
temperature, and the supply set to 1.8 V, the specification's VDD at every corner; the seed and
the mismatch switch stay) and finds the typical code by
successive approximation, a binary search from the floor code to code 15 that needs at most four
single-code runs. The search is valid because signoff's own tt run shows the sweep monotonic on
the same netlist. At tt and in the mismatch samples, which run at tt, the reference is the run
itself, so the spread is 0. The CMFB bench finds its code by the same search at its own corner.

In ``signoff run signoff/rfca_ota.toml`` of 2026-12-25 with the bench's node-set start (by
``make signoff-rfca_ota``), on the schematic:

======= ==== ========= ======== ========= ========= ===========
corner  code tail      GBW      spread    monoton.  supply at
             (uA)      (MHz)    (%)                 code 8 (uA)
======= ==== ========= ======== ========= ========= ===========
tt      7    105.00    56.29    0         1         255.8
ss_125  11   140.00    55.56    1.29      1         261.8
ff_m40  5    87.50     58.18    3.36      1         250.1
sf      7    105.00    56.20    0.14      1         256.2
fs      7    105.00    56.07    0.38      1         255.0
======= ==== ========= ======== ========= ========= ===========

The tail is the plan's, 43.75 uA plus 8.75 uA a code. Over the 30 samples at tt the calibration
picked code 7 in 29 samples and code 8 in one, and GBW rose strictly in every sample. The plan of
``size.tcl`` predicted codes 8, 12, 5, 8 and 8; the calibration picks one code lower at tt,
ss_125, sf and fs, where the simulated GBW at code 7 (code 11 at ss_125) already reaches
55 MHz.

GBW by code at the worse input end, from the same run. The tt and ss_125 columns differ from those
of the earlier start by gmin stepping by up to 0.3 % at some codes (63.19 against 63.39 MHz at
tt, code 10), a spread of converged points within ngspice's default tolerances; the picked codes
did not change.

==== ======= ======= ======= ======= =======
code tt      ss_125  ff_m40  sf      fs
==== ======= ======= ======= ======= =======
0    33.61   28.35   38.60   33.47   33.45
1    37.80   31.94   43.27   37.63   37.58
2    41.52   35.19   47.46   41.42   41.34
3    44.91   38.25   51.34   44.84   44.72
4    48.08   40.96   54.88   48.02   47.89
5    51.01   43.46   58.18   50.95   50.81
6    53.74   45.80   61.25   53.67   53.53
7    56.29   47.98   64.12   56.20   56.07
8    58.74   50.03   66.79   58.63   58.51
9    61.05   52.00   69.39   60.90   60.80
10   63.39   53.83   71.80   62.98   62.93
11   65.45   55.56   74.09   65.03   65.03
12   67.36   57.23   76.27   66.88   66.95
13   69.26   58.79   78.32   68.71   68.88
14   71.01   60.28   80.27   70.36   70.63
15   72.78   61.72   82.14   71.96   72.40
==== ======= ======= ======= ======= =======

At ss_125 code 15 gives 12 % more than the target, so four codes of reserve remain there. With the
nets of G0 and G3 exchanged at the trim array (the planted fault ``ota_trim_swap``), GBW jumps
from 33.6 MHz at code 0 to 58.7 MHz at code 1 and falls back to 41.5 MHz at code 2 at tt, and
signoff's ``faults`` check caught it in ``gbw_monotonic`` at every corner.

Simulated figures
-----------------

From the same run, on the schematic at each corner's calibrated code, the worse of both input
ends. The supply is at the calibrated code; the row ``supply_mid_code`` is at code 8 and is in
the table of the calibration above.

======= ==== ======= ======= ====== ======= ======== ======= ======= ======
corner  code gain    GBW     PM     supply  margin   CMFB    CMFB    CMFB
             (dB)    (MHz)   (deg)  (uA)    (mV)     gain    ugf     PM
                                                     (dB)    (MHz)   (deg)
======= ==== ======= ======= ====== ======= ======== ======= ======= ======
tt      7    76.60   56.29   71.38  238.4   143.7    51.51   3.67    76.53
ss_125  11   68.43   55.56   71.93  314.4   165.4    41.52   3.09    78.38
ff_m40  5    79.31   58.18   70.62  198.8   110.9    54.72   3.95    76.18
sf      7    76.74   56.20   71.47  238.8   89.9     51.97   3.76    76.38
fs      7    76.18   56.07   71.28  237.7   185.1    50.01   3.26    77.81
======= ==== ======= ======= ====== ======= ======== ======= ======= ======

Over 30 mismatch samples at tt, each at its own code, the least gain was 75.82 dB, the least GBW
55.31 MHz and the least phase margin 71.24 degrees. With the cascodes at the kit's least L (the
planted fault ``cascode_length``), the gain fell to 57.22 to 58.74 dB at the five corners, and
signoff's ``faults`` check caught it in the gain row.

Checks of the figures
---------------------

``tests/loop.test`` runs the loop bench at tt with its line of codes cut to code 8, against an
open-loop AC run whose DC point 1 GH inductors hold, at both input ends. Because the E sources
draw no current, Tian's loop gain is the open-loop gain itself, and the two agreed to the printed
digits (76.08 and 76.54 dB, 58.74 and 59.03 MHz, 71.82 and 71.49 degrees at 0 V and 0.35 V, in
the test's run of 2026-12-25 with the bench's node-set start). The test allows 1 dB, 5 % and 3 degrees. The
open-loop deck is the bench's own, opened by the test.

``tests/calibrate.test`` holds the calibration to tables made up for each case: a GBW just under
the target at one code, exactly at it, at no code, and over it under the floor code; a fall
between codes 0 and 1 and between codes 14 and 15, and equal neighbours; the worse end in both
orders; the search against the sweep's pick for a target crossed at every code; and output that
is missing a code, an end or a figure, or holds a word where a number belongs. It rewrites
signoff's headers of the five corners for tt and must get signoff's own tt header. It then runs
the bench as signoff does at ff_m40 on the schematic. The chosen code 5 gave 58.175 MHz at the worse
end, and an open-loop AC run of the bench at code 5 alone gave 58.263 and 58.175 MHz at 0 V and
0.35 V (the test allows 2 % on the worse end, in its run by ``make test`` of 2026-12-25). Each code step must add two trim units, 17.5 uA, to the supply current within 15 %
at both ends, which a swapped bit would break. The search's typical code must be the least that
reaches the target, so the test runs the code below it at tt, and its GBW must be the one that
signoff's own tt header gives at that code, within 0.1 %.

The same test holds ``size.tcl``'s predictions at tt to the loop bench: GBW within 5 % and gain
within 2 dB. The bench gave 58.74 MHz and 76.08 dB against the predicted 57.68 MHz (1.8 % low) and
74.24 dB (1.8 dB low). Both are inside the tolerance, so no prediction is listed as a miss. The
cause of the gain's gap was not traced; note that the prediction is made at an input common mode
of 0.1 V, between the bench's two ends.

``tests/cmfb.test`` checks the CMFB bench at tt, at the code it found (7). A DC step of 1 mV on the probe's source gives the
DC loop gain exactly, because the gates of M9 and M10 draw no current; the bench must agree within
1 dB. By hand, the unity-gain frequency is a gm_pair (gm9 / gm_MD) / (2 pi C), with the followers'
gain a, the error pair's gm_a gm_b / (gm_a + gm_b), and C of 2.044 pF for CL and the outputs' own
capacitance; the second pole is gm_MD over the gates on CMC. The bench must agree within 10 % in
frequency and 5 degrees in phase margin. In the test's run of 2026-12-25 with the bench's
node-set start the bench gave 51.51 dB, 3.674 MHz and 76.53 degrees, the DC step 51.41 dB, and the
hand calculation 3.808 MHz and 80.69 degrees; the hand margin is higher because it leaves out the poles at CMS, the followers and the
cascode node of MD.

Common-mode range and gain cost
-------------------------------

``tests/cmfb.test`` also sweeps the output difference from 0 to 0.8 V, a swing of 1.6 Vpp, at
the five corners at code 8 by offsetting the loop bench's probe sources, and asks that the sensed common
mode (CMS against SR) follow the outputs' within 5 mV. It compares the open-loop differential gain
with the CMFB against the same OTA whose followers see VCM and whose M9 and M10 are held by an
ideal common-mode loop, and allows 1 dB of cost. Last, it asks the common-mode loop to keep
10 dB of gain with the outputs 0.8 V apart. In its run by ``make test`` of 2026-12-25, with
ngspice in the kit's hsa mode as under signoff, the output common mode stayed within 14 mV of its
value at zero swing at every corner, and the cost was -0.30 to 0.98 dB. The 0.98 dB at ss_125
comes with the common-mode offset of -31 mV there, which moves the output stage's bias; the
followers' gates draw no current. At full swing the common-mode loop kept 16.1 dB at ss_125,
24.6 dB at fs and 31.7 to 48.0 dB at the other corners. Earlier runs of the tests, without the
kit's start-up file, gave 0.95 dB at ss_125.

What is left open
-----------------

* The bias diodes under 1 um of width are looked up in tables of 5 um devices, which leave out the
  narrow channel's higher threshold, so their simulated margins can only come out larger.
* The output common mode sits 31 mV under VCM at ss_125 and 44 mV over it at ff_m40 (code 8), because the
  fixed sinks copy the folding mirror at another drain voltage than MD's. The error pair takes it
  up at a gain of about 40 dB.
* The common-mode loop gain falls at full swing, to 16.1 dB at ss_125 with the outputs 0.8 V
  apart, where the output devices near their triode edge. The slew bench will show how far the
  common mode moves in a large step (pending ``delta:cmfb_step``).
* The gain cost of 0.98 dB at ss_125 (code 8) is close to the 1 dB limit of the test, and the
  range, cost and full-swing checks are run at code 8 only, not at each corner's calibrated code.
* The CMFB's stretch gain falls to 41.52 dB at ss_125 at code 11, 1.5 dB above its 40 dB row.
* The search that the CMFB bench uses is valid only where the loop bench finds GBW monotonic at
  the same corner and sample; the CMFB bench does not check this itself.
* The trim switches were checked at DC only; the settling after a code change is not simulated.
* The figures are the schematic's; the layout and the extraction are not built yet.
