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
4 um, ``|Vds|`` of 0.3 to 1.1 V, Vsb of 0 to 0.4 V and the five corners. It writes
``blocks/rfca_ota/sizes.tcl`` (``make sizes``), which the schematic and the layout read.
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
output. The predicted phase margin must be at least 65 degrees (finding T3).

The capacitance at A, B and the outputs has three parts. The devices' own gate and drain
capacitance comes from the tables, whose drain column holds no junction. The junction of every
net comes from the drawn diffusion of the group cells that ``schematic.tcl`` types out of the same
sizes (``blocks/rfca_ota/groups.tcl``), dummies and shared strips included, with area, edge and
gate-edge coefficients from the junction tables at the node's reverse bias. The third part is a
wiring allowance in fF a node, held to the block's extracted layout:

====== ========= ============== ==============
node   allowance extracted      first
       (fF)      wiring (fF)    allowance (fF)
====== ========= ============== ==============
A      54        51.4           45
B      53        50.7           50
output 76        73.9           60
====== ========= ============== ==============

The extracted wiring is the larger side of each pair, summed over the C elements of ``signoff
extract`` of the layout on that net, with a coupling capacitor counted whole on both of its nets
(run of 2026-12-26 with the 2 um VCN diode). ``tests/wiring.test`` extracts the layout on every
CI run and fails when an allowance falls under the extracted wiring or stands more than 5 fF
above it, so the allowance follows the layout. The output's allowance is also the wiring in the
output load from which the tail floor is taken, so the same test holds the floor's load. The first
allowance came from the extraction of the four group cells plus 10 fF a node of estimated
routing. The drawn routing added more at all three nodes (56.7, 50.7 and 74.1 fF), so the
allowance was raised and ``make sizes`` run again. The input quad grew from 7 um to 7.5 um a
device, every other size stayed, and the planned code at ss_125 fell from 13 to 12. The swing
attempt widened the tail bank, A's wiring fell to 51.4 fF, and its allowance came down from 59 to
54 fF.
``tests/wiring.test`` still holds the group cells' drawn diffusion to their extraction. The CMFB's
sinks MFA and MTA load A with their gates and are counted there. The CMFB's followers on the
outputs are not counted. The search's tail floor is the tail
whose SR+ = I_D11 / (2 (CL + C_out + C_in)) is 20 V/us plus 5 %, and every corner's code meets it
(finding T5).

The floor that the calibration uses comes from the simulated output current (finding U1). M4's
drain sits near 0.3 V while its diode sits near 0.7 V, so the folding mirror gives less than k
and the top sources carry less than half the tail. For the sized design the script runs an
operating point of the core (built from the group cells' fingers, with ideal bias and a stiff
ideal common-mode loop) at every code and corner, and takes the lesser of I_D7 and I_D8. A
corner's floor code is the least whose I_D8 / (CL + C_out) reaches 20 V/us plus 5 %, with C_out
the model's output capacitance including the wiring allowance, and every corner's code must reach
its floor. ``sizes.tcl`` states the floor codes (``floor_codes``) and the current and SR+ at each
corner's code, and ``calibrate.tcl``, the CMFB bench and the slew bench search from the floor of
their own corner. A corner that ``sizes.tcl`` does not state, such as a crossing, takes the
greatest floor.

The script refuses a design that misses any of these budgets, and says which and by how much.

Current plan
------------

The plan below is the run of ``make sizes`` on 2026-12-25 with the junctions and the wiring
allowance. Its choice was L 1 um at gm/Id 14 for the folding mirror, L 0.7 um at gm/Id 14 for
both cascodes and L 1 um at gm/Id 12 for the top sources, each gm/Id at tt and code 8, the same as
before. The extra load made every width a few percent larger: the folding mirror 15.8 um a diode
(was 15.3 um), the NMOS cascodes 21.42 um (20.73 um), the PMOS cascodes 100.43 um in 22 fingers
(97.3 um in 20), the top sources 88.29 um (85.41 um) and the fixed tail 38 fingers (35).
Currents are at code 8 (I_D11 = 117.5 uA).

======= ==== ======= ======= ======= ======= ====== ======= ======= ======= ====== ======
corner  code I_D11   GBW     gain    gain    PM     SR+     SR-     SR-     A/GBW  B/GBW
             (uA)    (MHz)   (dB)    code 15 (deg)  (V/us)  (k+1)/4 eq. 14
======= ==== ======= ======= ======= ======= ====== ======= ======= ======= ====== ======
tt      8    117.50  56.28   74.12   70.57   70.01   27.89  58.75   146.88  2.61   12.48
ss_125  13   161.25  56.50   67.76   66.79   70.76   38.20  80.62   201.56  2.76   12.51
ff_m40  5    91.25   55.93   77.21   73.81   69.52   21.69  45.62   114.06  2.52   12.60
sf      8    117.50  56.27   74.15   70.60   70.21   27.88  58.75   146.88  2.62   13.00
fs      8    117.50  56.26   74.11   70.52   69.82   27.90  58.75   146.88  2.61   12.04
======= ==== ======= ======= ======= ======= ====== ======= ======= ======= ====== ======

With the floor from the simulated output current (``make sizes`` on 2026-12-25, same sizes), the
floor codes are 6 at tt, ss_125, sf and fs and 7 at ff_m40, so ff_m40 moves from code 5 to code 7.
The simulated I_D8 is 0.88 (ff_m40) to 0.93 (ss_125) of I_D11 / 2:

======= ===== ====== ======= ======= ======= ======= ========
corner  floor code   I_D11   I_D8    C_out   SR+     GBW
        code         (uA)    (uA)    (fF)    (V/us)  (MHz)
======= ===== ====== ======= ======= ======= ======= ========
tt      6     8      117.50  53.74   106.8   25.51   56.28
ss_125  6     13     161.25  74.89   110.3   35.49   56.50
ff_m40  7     7      108.75  47.82   103.4   22.73   62.28
sf      6     8      117.50  54.17   107.3   25.71   56.27
fs      6     8      117.50  53.25   106.0   25.28   56.26
======= ===== ====== ======= ======= ======= ======= ========

Here SR+ is I_D8 / (CL + C_out) at the corner's code. The predicted GBW spread rises to 10.7 %
(ff_m40 against tt), and the predicted phase margin at ff_m40 to 69.75 degrees.

The output load grew from 33.6 fF to 108.3 fF a side at tt, so the tail floor rose from 87.15 to
90.30 uA (still code 5), ss/125 C needs code 13 (was 12), which is the last code the reserve of
two allows, and the code-8 supply current is 280 uA (was 272.5 uA). The least predicted phase
margin fell from 71.65 to 69.52 degrees (ff/-40 C), and B now lies at 12 to 13 times GBW (was 18).
The measured Gm ratio was 0.898 at tt and 0.882 at ss/125 C.

With the wiring allowance held to the extracted layout (59, 53 and 76 fF at A, B and each
output; ``make sizes`` of 2026-12-25) the same choice holds, and only the input quad grew, from
7 um to 7.5 um a device. The plan now reads:

======= ==== ======= ======= ======= ======= ====== ======= ======= ======
corner  code I_D11   GBW     gain    gain    PM     SR+     C_out   B/GBW
             (uA)    (MHz)   (dB)    code 15 (deg)  (V/us)  (fF)
======= ==== ======= ======= ======= ======= ====== ======= ======= ======
tt      8    117.50  57.32   74.40   71.01   69.16  25.30   122.8   12.06
ss_125  12   152.50  55.53   68.52   67.11   70.00  33.37   126.4   12.17
ff_m40  7    108.75  63.72   76.86   74.14   68.82  22.54   119.4   12.26
sf      8    117.50  57.31   74.42   71.05   69.37  25.50   123.3   12.55
fs      8    117.50  57.29   74.38   70.96   68.97  25.08   122.0   11.64
======= ==== ======= ======= ======= ======= ====== ======= ======= ======

Here SR+ is the simulated I_D8 over CL and C_out, and the floor codes did not move.

The swing attempt (section "Attempts at the stretch rows") keeps the VCN diode 2 um wide or more
and feeds it 20 uA. With it, and with the allowance at A lowered to 54 fF to follow the new
layout's extraction, ``make sizes`` of 2026-12-26 kept the same choice and every other size but
the input quad, now 7.0 um a device. The supply at code 8 is planned at 295.0 uA, and ss_125 at
code 13, the last that the reserve of two codes allows:

======= ==== ======= ======= ======= ======= ====== ======= ======= ======
corner  code I_D11   GBW     gain    gain    PM     SR+     C_out   C_in
             (uA)    (MHz)   (dB)    code 15 (deg)  (V/us)  (fF)    (fF)
======= ==== ======= ======= ======= ======= ====== ======= ======= ======
tt      8    117.50  55.79   74.12   70.57   69.82  25.31   122.8   40.4
ss_125  13   161.25  56.01   67.76   66.79   70.58  35.22   126.3   39.7
ff_m40  7    108.75  61.74   76.54   73.81   69.57  22.56   119.4   41.5
sf      8    117.50  55.78   74.15   70.60   70.03  25.51   123.3   40.4
fs      8    117.50  55.77   74.11   70.52   69.64  25.09   122.0   40.5
======= ==== ======= ======= ======= ======= ====== ======= ======= ======

The earlier plan, from the run of ``make sizes`` on 2026-12-25 before the drawn diffusion, held
A, B and the outputs at 10 % over the tables' capacitance with no junction in any group cell:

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

The predictions were held to ngspice at tt in ``tests/size.test`` (2026-12-25, the plan above):

* Biased at their predicted currents and terminal voltages, the sized M1, M3 and M5 gave gm of
  220.0, 1230.1 and 820.8 uS against 228.0, 1233.8 and 822.6 uS from the tables, gds of 2.29,
  14.69 and 6.69 uS against 2.44, 13.71 and 6.33 uS, and Vdsat of 237, 119 and 121 mV against
  230, 118 and 120 mV. M3's gds is 7.2 % above the table, so the predicted gain is about 0.6 dB
  optimistic there.
* An AC run of the sized core, built from the fingers that the group cells emit (dummies and
  drawn diffusion included) with the wiring allowance as capacitors on A, B and the outputs, CL
  and an ideal common-mode loop, crossed 0 dB at 57.79 MHz against 57.24 MHz from the pole-zero
  model (1.0 % higher). The junction thus enters the model and the run by separate routes, the
  junction tables and the kit's own ``capbd``. Equation (12) with the Gm ratio alone gives
  60.1 MHz, 4.0 % above the crossover, because A lies under three times GBW; the script therefore
  predicts GBW from the pole-zero model.

Schematic
---------

``blocks/rfca_ota/schematic.tcl`` (``make schematic``) types the schematic ``rfca_ota.sch``, its
symbol and the dicts of all its cells out of ``sizes.tcl``; all of them are committed and say
that they are generated. ``make ota`` builds the cells with the library and netlists the
schematic with xschem into ``build/rfca_ota/rfca_ota.spice``, the cells' subcircuits appended.
Each matched group is an instance of a primitive, so its dummies are in the schematic as they
will be in the layout:

=============== ================= ========================================= =================
cell            primitive         devices                                   pattern
=============== ================= ========================================= =================
``rfca_quad``   pair (CC quad)    M1, M2, M1a, M2a in their own n-well on T AABBCCDD/DDCCBBAA
``rfca_fold``   mirror, plain, 3  M3a and M4, and again M4a and M3          BBBAABBB, 2 rows
``rfca_ncas``   cascode           M5 and M6, gate VCN                       AAABBBBBBAAA
``rfca_pcas``   cascode           M7 and M8, gate VCP                       two rows of 22
``rfca_src``    pair              M9 and M10, both gates on CMC             ABBA
``rfca_trim``   array, 4 bits     the trim, 7 fingers a unit                7 rows of 15
=============== ================= ========================================= =================

The cascode pairs needed a primitive of their own, ``cascode``: two devices on one gate with
sources and drains apart, so the diffusion breaks wherever the device changes. Where L is under
the spacing of two diffusions, a break is two slots around an empty strip; the cascode pairs and
cascoded mirrors of both kits can therefore be drawn at the kit's least L.

Every other device is in a cell of the library as well (``::rfca::others`` in ``groups.tcl``),
so the block's subcircuit holds instances of cells only and its layout will be placement and
routing. Most are banks, the primitive whose letters name devices by their nets:

=============== ============= ============================================== ====================
cell            primitive     devices (letter)                               pattern
=============== ============= ============================================== ====================
``rfca_tail``   bank, PMOS    M11 (A, 38), MREF (B, diode, 8), MPN (C, 16),  three rows of 25
                              MPP (D, 4), MSP, MSN, MSR (E, F, G, 3 each)
``rfca_nbias``  bank, NMOS    MNR (A, diode) and MNS (B), 2 fingers each     AB/BA
``rfca_bn``     bank, NMOS    MBN, the VCN diode, 2 um by 4 um               A
``rfca_bp``     bank, PMOS    MBP, the VCP diode, 3 um by 4 um               A
``rfca_cmfix``  bank, NMOS    MFA (A, gate A) and MFB (B, gate AA)           AB
``rfca_cmtail`` bank, NMOS    MTA (A, gate A) and MTB (B, gate AA)           AB
``rfca_cmpair`` bank, NMOS    MEA (A, on CMS) and MEB (B, on SR)             AB
``rfca_cmd``    bank, PMOS    MD, 4 fingers of M9's width and length         AAAA
``rfca_cmdc``   bank, PMOS    MDC, MD's cascode                              AAAA
``rfca_follow`` bank, lvt     one follower, 4 fingers of 5 um by 0.35 um;    AAAA
                PMOS          three instances (MFP, MFN, MFR)
``rfca_swn``    bank, NMOS    the four NMOS trim switches, one finger a bit  ABCD
``rfca_swp``    bank, PMOS    the four PMOS trim switches, one finger a bit  ABCD
``rfca_res``    resistor      RP (A) and RN (B), 4 segments of 17.52 um each ABBA
=============== ============= ============================================== ====================

Every finger of the tail family (MREF, M11, the trim units, MPN, MPP and the followers' sources)
is 1.89 um by 1 um. The tail bank and the trim array stay two cells. The array primitive draws
each bit's units about the array's centre, which a bank cannot state, and one bank of all 180
fingers would be one long cell. The tail bank's letters are placed point-symmetrically about
its centre: the even counts in pairs through it, E down the middle column, and F and G as
triangles that are each other's mirror images. A single finger ends on its drain, though, so
the finger engine breaks the diffusion after each one, and the breaks do not fall
symmetrically in the three rows. The own centroid test therefore prints n/a for it. MREF and
M11 set the tail current, and the trim calibration absorbs their ratio. The n-wells of the tail
bank, the trim array, MD, MDC, MBP and the PMOS switches are on VDD, the quad's on T, and each
follower's on its own source, because a bank ties every body to its B port and each follower
instance takes its source as B.

Two devices changed shape for their cells; ``size.tcl`` states each, and ``make sizes``
changed no other size. MNR and MNS have 2 fingers of 0.59 um each, so that they can be crossed.
The followers have 4 fingers of 5 um, at most the plan's 5 um a finger, in place of one 20 um
finger. Two other changes were tried in loop and CMFB bench runs of 2026-12-25, and both were
undone:

* The CMFB's sinks and tails in one bank, each as fingers of 0.88 um (a fixed sink 3, a tail
  2). The output common mode fell to 0.37 V at fs and code 7, because such narrow fingers do not
  copy the 3.95 um fingers of the folding mirror's inputs. They are again one finger each, of
  2.635 um and 1.755 um, in two banks.
* The error pair as 2 fingers of 0.5 um a side, drawn ABBA. The common-mode loop's DC gain at
  ss_125 fell from 41.1 dB to 39.9 dB, under the stretch row's 40 dB. The pair is again one
  finger of 1 um a side.

``blocks/rfca_ota/cells.toml`` lists every cell alone and abutted. ``make check-ota-cells`` runs
signoff's drc, lvs and pex on them in CI, and the own dummies, ring and centroid tests read them
as well. ``tests/ota_cells.test`` holds four things: the block's subcircuit holds nothing but
these cells; every device outside the groups has its sizes' finger count, width and length in
its cell; each follower's body is its source; and the cell list names every dict.

Bias and trim
-------------

``IBIAS`` feeds the reference diode MREF, whose gate is the tail family's bias. MPN sources 20 uA
into the VCN diode MBN, 2 um wide so that the 5 um tables describe its threshold. MPP sources 5 uA into the NMOS diode MNR, which MNS copies as the sink of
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
each output because a lvt PMOS follower needs little ``|Vgs|``: 0.09 V to 0.28 V at 1 uA at tt,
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

The six benches are xschem testbenches netlisted to plain decks (``make benches``), run by
signoff on the extracted layout at the five corners and, for the loop and match benches, over 30
mismatch samples at tt. The OTA is in unity-gain differential feedback through E sources that feed half the output
difference to the inputs around their own common mode, so the input common mode is set apart from
the outputs'. Each bench runs at both ends of the stated input range, 0 V and 0.35 V, and prints
the worse figure of the two (finding S2). All run at the trim code that the calibration picks at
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
* ``slew`` (``benches/slew/slew.tcl``) steps the differential output by 1 V and back and measures
  each edge from the written waveforms (section Slew below).
* ``range`` (``benches/range/range.tcl``) forces the differential output with the DC levels of the
  probe's voltage sources, in 50 mV steps out from zero in both senses, and reads the open-loop
  differential gain at 10 Hz at each step. It prints ``swing_vpp``, the differential output span
  over which the gain stays within 3 dB of its value at zero output, ``swing_60db_vpp`` (the span
  over which it stays at 60 dB or more), and ``vout_max_v`` and ``vout_min_v``, the narrowest
  single-ended output range at the edges of ``swing_vpp``. Its log also gives the output common
  mode and the device of least Vds - Vdsat at each edge.
* ``noise`` (``benches/noise/noise.tcl``) adds a differential input source in series with the
  feedback and refers the output noise to it with ``.noise``. It prints ``vn_1mhz_nv``,
  ``vn_int_uv`` (1 kHz to 100 MHz) and, for each group of devices, its input-referred density and
  share of the noise power at 1 MHz (section "Output range and noise" below).

* ``match`` (``benches/match/match.tcl``) reads the input offset ``vos_mv`` (INP - INN, signed, at
  the input end where it is larger) from the loop's operating point, and ``cmrr_db`` and
  ``psrr_db`` from AC runs at 10 Hz into the input common mode and into VDD, each against the
  loop gain of the probe, the least of both input ends (section "Offset, CMRR and PSRR" below).
  One ngspice session measures all three for a sample.

Each prints its wall time (``loop_wall_s``, ``cmfb_wall_s``, ``slew_wall_s``, ``range_wall_s``,
``noise_wall_s``, ``match_wall_s``). In the run by
``make test`` of 2026-12-25 before the slew bench, with eight runs at a time on this machine, a
loop run took 28.7 s to 70.5 s and a CMFB run 17.4 s to 26.9 s, 40 runs in all. In the run with
the slew bench, held to six cores, a slew run took 47 to 54 s.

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
with ``tests/cases/rfca_ota/ss_27_low.toml``, which adds the crossing as a corner. With the sizes after the drawn diffusion the start
from 0 V converged at every code 0 to 15 at that crossing (a probe on 2026-12-25), so the first of
these tests is a listed miss (``tests/misses``): the hazard no longer shows there, and the benches
keep their node set.

``calibrate.tcl`` reads one line for each code and input end and takes each code's GBW at the
worse end. It picks the least code whose GBW reaches 55 MHz, the row's 50 MHz and a guard of
10 % for extraction and for the benches that find the code again by search, and that is not
below the floor code that ``size.tcl`` states for its corner (findings T5 and U1). ``size.tcl`` sized the trim for the
same 55 MHz. When no code reaches it, the script prints ``trim_code = -1`` and ``gbw_mhz = 0``,
and ``gbw_spread_pct`` is left out, so that both rows fail. ``gbw_monotonic`` is 1 when GBW rises
strictly with the code at each input end.

On a chip the code must be chosen at the temperature at which the OTA runs, as the calibration
does at each corner. A code chosen at 27 C and kept at 125 C fails the GBW row on slow devices.

The spread is taken against the typical corner on the same netlist. Where signoff's corner is not
tt, the script rewrites signoff's header for tt (process, resistor and capacitor corners,
temperature, and the supply set to 1.8 V, the specification's VDD at every corner; the seed and
the mismatch switch stay) and finds the typical code by
successive approximation, a binary search from the floor code to code 15 that needs at most four
single-code runs. The search is valid because signoff's own tt run shows the sweep monotonic on
the same netlist. At tt and in the mismatch samples, which run at tt, the reference is the run
itself, so the spread is 0. The CMFB bench finds its code by the same search at its own corner.

In ``signoff run signoff/rfca_ota.toml`` of 2026-12-25 with the slew bench and the floor codes
from the simulated I_D8 (by ``make signoff-rfca_ota``), on the schematic:

======= ==== ========= ======== ========= ========= ===========
corner  code tail      GBW      spread    monoton.  supply at
             (uA)      (MHz)    (%)                 code 8 (uA)
======= ==== ========= ======== ========= ========= ===========
tt      7    108.75    56.93    0         1         263.5
ss_125  11   143.75    55.85    1.89      1         269.6
ff_m40  7    108.75    64.85    13.91     1         257.7
sf      7    108.75    56.83    0.17      1         263.9
fs      7    108.75    56.70    0.41      1         262.7
======= ==== ========= ======== ========= ========= ===========

The floor of ff_m40 moved its code from 5 to 7, and its spread from 3.74 % to 13.91 %. The other
corners kept their codes, and their figures are those of the run after the drawn-diffusion
resizing (by ``make signoff``), which gave at ff_m40:

======= ==== ========= ======== ========= ========= ===========
corner  code tail      GBW      spread    monoton.  supply at
             (uA)      (MHz)    (%)                 code 8 (uA)
======= ==== ========= ======== ========= ========= ===========
ff_m40  5    91.25     59.06    3.74      1         257.7
======= ==== ========= ======== ========= ========= ===========

The tail is the plan's, 47.5 uA plus 8.75 uA a code. Over the 30 samples at tt the calibration
picked code 7 in 25 samples, code 6 in four and code 8 in one, and GBW rose strictly in every
sample. The plan of ``size.tcl`` predicted codes 8, 13, 7, 8 and 8; the calibration picks one
code lower at tt, sf and fs and two lower at ss_125, where the simulated GBW at code 7 (code 11 at
ss_125) already reaches 55 MHz, and the floor code 7 at ff_m40.

The earlier run of 2026-12-25, before the drawn diffusion, with the bench's node-set start (by
``make signoff-rfca_ota``), gave:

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

Its tail was the earlier plan's, 43.75 uA plus 8.75 uA a code. Over the 30 samples at tt the
calibration picked code 7 in 29 samples and code 8 in one, and GBW rose strictly in every sample.
The earlier plan predicted codes 8, 12, 5, 8 and 8, one above the calibration at tt, ss_125, sf
and fs.

GBW by code at the worse input end, from the run after the drawn diffusion:

==== ======= ======= ======= ======= =======
code tt      ss_125  ff_m40  sf      fs
==== ======= ======= ======= ======= =======
0    35.16   29.64   40.31   35.01   34.97
1    39.10   33.05   44.72   38.97   38.90
2    42.64   36.16   48.79   42.55   42.45
3    45.93   39.08   52.47   45.87   45.75
4    48.96   41.67   55.88   48.91   48.78
5    51.80   44.09   59.06   51.74   51.60
6    54.45   46.36   62.05   54.38   54.24
7    56.93   48.49   64.85   56.83   56.70
8    59.28   50.48   67.46   59.15   59.05
9    61.77   52.38   69.96   61.37   61.30
10   63.82   54.18   72.34   63.41   63.37
11   65.82   55.85   74.56   65.39   65.42
12   67.72   57.50   76.69   67.20   67.32
13   69.56   59.02   78.68   68.98   69.20
14   71.30   60.50   80.60   70.57   70.92
15   73.03   61.90   82.42   72.14   72.67
==== ======= ======= ======= ======= =======

The same table from the earlier run before the drawn diffusion follows. Its tt and ss_125 columns
differ from those of the earlier start by gmin stepping by up to 0.3 % at some codes (63.19
against 63.39 MHz at tt, code 10), a spread of converged points within ngspice's default
tolerances; the picked codes did not change.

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

At ss_125 code 15 gives 12.5 % more than the target (12 % in the earlier run), so four codes of
reserve remain there. With the nets of G0 and G3 exchanged at the trim array (the planted fault
``ota_trim_swap``), GBW jumped from 33.6 MHz at code 0 to 58.7 MHz at code 1 and fell back to
41.5 MHz at code 2 at tt in the earlier run, and signoff's ``faults`` check caught it in
``gbw_monotonic`` at every corner.

Simulated figures
-----------------

The latest figures come from ``signoff run signoff/rfca_ota.toml`` of 2026-12-25 on the schematic
with every device in a library cell (by ``make signoff-rfca_ota``). They are at each corner's
calibrated code, the worse of both input ends; the supply is at the calibrated code, and the
tail is 47.5 uA plus 8.75 uA a code step:

======= ==== ======= ======= ====== ======= ======== ======= ======= ====== ======= ========
corner  code gain    GBW     PM     supply  margin   CMFB    CMFB    CMFB   spread  supply at
             (dB)    (MHz)   (deg)  (uA)    (mV)     gain    ugf     PM     (%)     code 8
                                                     (dB)    (MHz)   (deg)          (uA)
======= ==== ======= ======= ====== ======= ======== ======= ======= ====== ======= ========
tt      7    76.41   56.88   70.72  245.8   140.3    51.33   3.71    76.21  0       263.1
ss_125  11   68.19   55.80   71.25  321.6   161.7    41.11   3.05    78.29  1.90    269.2
ff_m40  7    78.01   64.78   70.40  240.2   89.3     53.53   4.41    75.59  13.90   257.3
sf      7    76.53   56.78   70.91  246.1   86.1     51.77   3.80    76.05  0.17    263.5
fs      7    75.99   56.64   70.53  244.9   185.9    49.57   3.19    77.84  0.42    262.2
======= ==== ======= ======= ====== ======= ======== ======= ======= ====== ======= ========

GBW rose strictly with the code at every corner and both input ends, and in all 30 mismatch
samples at tt. Over those samples, each at its own code (7 in 18 samples, 6 in 12), the least gain
was 75.31 dB (sample 23), the least GBW 55.01 MHz and the least phase margin 70.51 degrees (both
sample 13, code 6). The slew bench in the same run:

======= ==== ====== ====== ====== ====== ======= ====== ====== ======= ============
corner  code SR+    SR-    SR-/   CM     peak    own    output differ. SR- bounds
             (V/us) (V/us) SR+    excur. slope   slope  settle settle  (V/us)
                                  (mV)   (V/us)  (V/us) (ns)   (ns)
======= ==== ====== ====== ====== ====== ======= ====== ====== ======= ============
tt      7    29.61  66.49  2.25   161.4  87.51   12.61  79.4   17.1    54.4, 135.9
ss_125  11   37.50  74.34  1.98   190.5  101.9   12.76  94.4   14.5    71.9, 179.7
ff_m40  7    29.86  67.70  2.27   137.2  85.44   15.53  62.4   16.7    54.4, 135.9
sf      7    29.71  65.88  2.22   145.3  84.58   13.23  75.5   17.1    54.4, 135.9
fs      7    28.87  67.60  2.34   200.4  90.67   8.75   108.8  17.1    54.4, 135.9
======= ==== ====== ====== ====== ====== ======= ====== ====== ======= ============

Every binding row that these benches judge stays met on the new schematic. The codes did not
move at any corner. Against the run with the slew bench, the least gain over the samples fell
by 0.67 dB (75.98 to 75.31 dB), the least SR+ by 0.15 V/us (fs, 29.02 to 28.87 V/us), the
least GBW by 0.05 MHz (ss_125, 55.85 to 55.80 MHz), and the common-mode excursion at fs rose
by 3.0 mV. The stretch row ``cm_excursion`` is still missed, at 137.2 to
200.4 mV. ``faults`` caught both planted faults in the same run.

The tables below are from the earlier runs on the schematic whose bias, CMFB and switches were
kit devices written straight into it.

From the run with the slew bench (ff_m40) and the run after the drawn diffusion (the other
corners, whose codes did not move), on the schematic at each corner's calibrated code, the worse
of both input ends. The supply is at the calibrated code; the row ``supply_mid_code`` is at
code 8 and is in the table of the calibration above.

======= ==== ======= ======= ====== ======= ======== ======= ======= ======
corner  code gain    GBW     PM     supply  margin   CMFB    CMFB    CMFB
             (dB)    (MHz)   (deg)  (uA)    (mV)     gain    ugf     PM
                                                     (dB)    (MHz)   (deg)
======= ==== ======= ======= ====== ======= ======== ======= ======= ======
tt      7    76.40   56.93   70.72  246.1   139.8    51.33   3.71    76.33
ss_125  11   68.15   55.85   71.25  322.2   160.7    41.10   3.07    78.39
ff_m40  7    78.01   64.85   70.40  240.6   88.8     53.53   4.42    75.68
sf      7    76.52   56.83   70.91  246.4   85.6     51.76   3.80    76.17
fs      7    76.01   56.70   70.54  245.3   186.5    49.82   3.28    77.68
======= ==== ======= ======= ====== ======= ======== ======= ======= ======

At code 5, before its floor moved it, ff_m40 gave 79.02 dB, 59.06 MHz, 70.04 degrees, 206.3 uA,
106.8 mV and a CMFB loop of 54.44 dB, 4.02 MHz and 75.98 degrees (run after the drawn diffusion).

The earlier run before the drawn diffusion gave:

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

Over 30 mismatch samples at tt, each at its own code, the run after the drawn diffusion gave a
least gain of 75.98 dB, a least GBW of 55.07 MHz (sample 5, code 6) and a least phase margin of
70.47 degrees. The earlier run gave 75.82 dB, 55.31 MHz and 71.24 degrees. In the earlier run,
with the cascodes at the kit's least L (the planted fault ``cascode_length``), the gain fell to
57.22 to 58.74 dB at the five corners, and signoff's ``faults`` check caught it in the gain row.

Checks of the figures
---------------------

``tests/loop.test`` runs the loop bench at tt with its line of codes cut to code 8, against an
open-loop AC run whose DC point 1 GH inductors hold, at both input ends. Because the E sources
draw no current, Tian's loop gain is the open-loop gain itself, and the two agreed to the printed
digits (76.08 and 76.54 dB, 58.74 and 59.03 MHz, 71.82 and 71.49 degrees at 0 V and 0.35 V, in
the test's run of 2026-12-25 before the drawn diffusion, with the bench's node-set start). The
test allows 1 dB, 5 % and 3 degrees. The open-loop deck is the bench's own, opened by the test.

``tests/calibrate.test`` holds the calibration to tables made up for each case: a GBW just under
the target at one code, exactly at it, at no code, and over it under the floor code; a fall
between codes 0 and 1 and between codes 14 and 15, and equal neighbours; the worse end in both
orders; the search against the sweep's pick for a target crossed at every code; and output that
is missing a code, an end or a figure, or holds a word where a number belongs. It rewrites
signoff's headers of the five corners for tt and must get signoff's own tt header. It then runs
the bench as signoff does at ff_m40 on the schematic. The chosen code 5 gave 58.175 MHz at the worse
end, and an open-loop AC run of the bench at code 5 alone gave 58.263 and 58.175 MHz at 0 V and
0.35 V (the test allows 2 % on the worse end, in its run by ``make test`` of 2026-12-25 before the
drawn diffusion). Each code step must add two trim units, 17.5 uA, to the supply current within
15 % at both ends, which a swapped bit would break. The search's typical code must be the least that
reaches the target, so the test runs the code below it at tt, and its GBW must be the one that
signoff's own tt header gives at that code, within 0.1 %.

The same test holds ``size.tcl``'s predictions at tt to the loop bench: GBW within 5 % and gain
within 2 dB. After the resizing ``size.tcl`` predicts 56.28 MHz and 74.12 dB at code 8 with the
wiring allowance of 45 to 60 fF a node. The schematic holds no wiring, so the test takes the
allowance out of the model for the GBW, which gives 58.42 MHz. The signoff run after the drawn
diffusion gave 59.28 MHz at code 8 at the worse end, 1.5 % above it. That run prints no gain at
code 8. In the
earlier run before the drawn diffusion the bench gave 58.74 MHz and 76.08 dB against the
predicted 57.68 MHz (1.8 % low) and 74.24 dB (1.8 dB low), both inside the tolerance. The cause
of the gain's gap was not traced; note that the prediction is made at an input common mode of
0.1 V, between the bench's two ends.

``tests/cmfb.test`` checks the CMFB bench at tt, at the code it found (7). A DC step of 1 mV on the probe's source gives the
DC loop gain exactly, because the gates of M9 and M10 draw no current; the bench must agree within
1 dB. By hand, the unity-gain frequency is a gm_pair (gm9 / gm_MD) / (2 pi C), with the followers'
gain a, the error pair's gm_a gm_b / (gm_a + gm_b), and C of 2.044 pF for CL and the outputs' own
capacitance; the second pole is gm_MD over the gates on CMC. The bench must agree within 10 % in
frequency and 5 degrees in phase margin. In the test's run of 2026-12-25 before the drawn
diffusion, with the bench's node-set start, the bench gave 51.51 dB, 3.674 MHz and 76.53 degrees,
the DC step 51.41 dB, and the hand calculation 3.808 MHz and 80.69 degrees; the hand margin is
higher because it leaves out the poles at CMS, the followers and the cascode node of MD. In the
signoff run after the drawn diffusion the bench gave 51.33 dB, 3.712 MHz and 76.33 degrees at tt,
code 7.

Slew
----

The slew bench (``benches/slew/slew_tb.sch``, run by ``benches/slew/slew.tcl``) closes the loop
as the loop bench does, with CL of 2 pF on each output, and steps the differential output from
-0.5 V to 0.5 V at 20 ns and back at 320 ns, with 1 ns edges, at both ends of the input
common-mode range (0 V and 0.35 V). It finds the calibrated code of its corner by the same search
as the CMFB bench and writes both outputs every 0.05 ns. The slew of an output on an edge is its
average slope over the window in which the differential output moves from 10 % to 90 % of its
step (finding V1). ``sr_pos_vus`` is the least rising slope over both edges and both ends,
``sr_neg_vus`` the least falling one, and ``sr_min_vus``, which the row reads, the lesser of the
two. The bench also prints the common-mode excursion (the largest move of (OUTP + OUTN) / 2 from
VCM), each output's peak slope and its own 10 % to 90 % slope, the settling to 1 % of the step of
each output and of the difference, and the bounds of SR- for an even split of the tail and for
all of it in M2a, (k + 1) I_D11 / (4 CL) and (3k + 1) I_D11 / (4 CL).

In ``signoff run signoff/rfca_ota.toml`` of 2026-12-25 with the slew bench (by ``make
signoff-rfca_ota``), on the schematic:

======= ==== ====== ====== ====== ====== ======= ====== ====== ======= ============
corner  code SR+    SR-    SR-/   CM     peak    own    output differ. SR- bounds
             (V/us) (V/us) SR+    excur. slope   slope  settle settle  (V/us)
                                  (mV)   (V/us)  (V/us) (ns)   (ns)
======= ==== ====== ====== ====== ====== ======= ====== ====== ======= ============
tt      7    29.70  66.29  2.23   161.0  87.01   12.60  79.6   17.1    54.4, 135.9
ss_125  11   37.60  74.18  1.97   189.5  101.4   12.86  93.9   14.5    71.9, 179.7
ff_m40  7    29.94  67.55  2.26   136.8  84.98   15.49  62.6   16.7    54.4, 135.9
sf      7    29.79  65.68  2.20   145.0  83.93   13.20  75.8   17.1    54.4, 135.9
fs      7    29.02  67.37  2.32   197.4  90.28   9.19   104.1  17.1    54.4, 135.9
======= ==== ====== ====== ====== ====== ======= ====== ====== ======= ============

The row (at least 20 V/us on the slower edge) is met at every corner, least at fs with 29.02 V/us.
The stretch row ``cm_excursion`` (at most 100 mV) is missed at every corner, 136.8 to 197.4 mV,
so the common mode moves more than the plan allows while the rising output is slower than the
falling one. The ratio SR-/SR+ is 1.97 to 2.32, near the 2 of an even split and far from the 5 of
equation (14). Each output's own 10 % to 90 % slope (9.19 to 15.49 V/us) follows the common
mode's recovery and lies under the row, as finding V1 found. A bench run took 47 to 54 s.

``tests/slew.test`` holds the rising slope to a hand calculation at tt (finding T4). It runs the
bench as signoff does, then takes I_D8 from an operating point of the same netlist at the same
code before the edge (the sum over the PMOS cascode cell's B fingers) and the output's own
capacitance from an AC run at 100 MHz with both outputs held and CL left out. The rising output's
slope over the first 3 ns after the difference passes 10 % of its step must be I_D8 / (CL + C_out)
within 10 %, and the row's window slope must lie between that slope and the peak. In its run on
2026-12-25 at code 7, I_D8 was 49.55 uA and C_out 56.6 fF, so I_D8 / (CL + C_out) is 24.09 V/us;
the first 3 ns gave 26.13 V/us (8.5 % above), the window 30.16 V/us and the peak 35.63 V/us at the
0 V end. The falling output's first slope and a doubled current each fail the same check.
``tests/slew_measure.test`` holds the window and slope code to made-up waveforms.

Common-mode range and gain cost
-------------------------------

``tests/cmfb.test`` also sweeps the output difference from 0 to 0.8 V, a swing of 1.6 Vpp, at
the five corners at code 8 by offsetting the loop bench's probe sources, and asks that the sensed common
mode (CMS against SR) follow the outputs' within 5 mV. It compares the open-loop differential gain
with the CMFB against the same OTA whose followers see VCM and whose M9 and M10 are held by an
ideal common-mode loop, and allows 1 dB of cost. Last, it asks the common-mode loop to keep
10 dB of gain with the outputs 0.8 V apart. In its run by ``make test`` of 2026-12-25 before
the drawn diffusion, with ngspice in the kit's hsa mode as under signoff, the output common mode
stayed within 14 mV of its value at zero swing at every corner, and the cost was -0.30 to
0.98 dB. The 0.98 dB at ss_125
comes with the common-mode offset of -31 mV there, which moves the output stage's bias; the
followers' gates draw no current. At full swing the common-mode loop kept 16.1 dB at ss_125,
24.6 dB at fs and 31.7 to 48.0 dB at the other corners. Earlier runs of the tests, without the
kit's start-up file, gave 0.95 dB at ss_125.

After the drawn diffusion (``tests/cmfb.test`` run on 2026-12-25 with the sizes above) the
output common mode sits 37 mV under VCM at ss_125 and 48 mV over it at ff_m40 at zero swing, and
moves at most 15 mV over the swing. The cost is -0.30 to 0.15 dB at four corners and 1.20 dB at
ss_125, over the 1 dB (then a listed miss; with the 2 um VCN diode of 2026-12-26 the cost is
-0.32 to 0.35 dB and the test passes). At full
swing the common-mode loop keeps 15.9 dB at ss_125, 24.7 dB at fs and 32.0 to 48.0 dB elsewhere.
In this run the full-swing deck starts without the outputs in its node set: from the bench's
node set, which holds them together, and from a start 0.8 V apart, dynamic gmin stepping failed
at ss_125 before ngspice found the point, and the tests void a run that prints a failure.

On the schematic of library cells (``tests/cmfb.test`` in ``make check`` of 2026-12-25) the cost
is -0.30 to 0.18 dB at four corners and 1.19 dB at ss_125, where the output common mode sits
37 mV under VCM; the common-mode loop keeps 15.9 dB at full swing at ss_125, 24.4 dB at fs and
32.2 to 48.0 dB elsewhere.

Layout
------

``blocks/rfca_ota/layout.tcl`` (run by ``make ota`` after the cells) places the 22 instances of
the 19 cells and routes every net of the schematic, and Magic writes
``build/rfca_ota/layout/rfca_ota.gds``. The picture below is drawn from that GDS by
``doc/layout_png.py`` with KLayout's Python module.

.. image:: rfca_ota_layout.png

The cells stand in six rows, each centred on the block's vertical axis, with 4 um between cells
and 3.2 um between rows:

==== ===================================================================
row  cells, left to right
==== ===================================================================
1    ``xfolda``, ``xncas``, ``xfoldb`` (mirrored)
2    ``xbn``, ``xcmfix``, ``xcmpair``, ``xres``, ``xcmtail``, ``xnbias``
3    ``xcmd``, ``xfp``, ``xfr``, ``xquad``, ``xfn``, ``xcmdc``, ``xbp``
4    ``xswn``, ``xtail``, ``xtrim``, ``xswp``
5    ``xpcas``
6    ``xsrc``
==== ===================================================================

``tcl/delta/place.tcl`` places each cell by the lower left corner of its abutment box in one of
Magic's four orientations. It refuses any pair whose n-wells are on different nets and whose boxes
stand closer than the kit's well spacing (1.27 um on sky130A, 1.8 um on ihp-sg13g2) plus both
overhangs (finding U5). ``tcl/delta/wire.tcl`` draws straight wires, via stacks and mirror images
from the kit table's block layers. ``tests/place.test`` holds both.

Every port of a cell is a met1 bus, and the router reaches it from above. An access is a via2
stack on one of the bus's own via1 sites, a new via1 and via2 where the bus has room clear of the
cell's met2, or, for the followers' gate buses, a met2 exit through the ring to one side. From the
access a met3 wire runs vertically to the net's met4 trunk. Every gap between rows carries a VDD
and a VSS trunk 1 um wide, joined by met3 columns at both ends of the block. A signal has one
trunk, at the first height from the middle of its ports outwards that takes every port. Every
shape keeps the layer's spacing from other nets, and within a net it either touches or keeps the
spacing, so that no notch is left. Nets that find no trunk move to the front of the order and the
routing starts again (one restart in the current build). Each net is labelled on its trunk, so
the extraction keeps the schematic's names and every node-set net of the benches exists there.

The differential nets are not routed as mirror images, because the groups put the two sides'
ports on different bus rows and the router takes each net alone (pending
``delta:ota_mirror_routes``).

The layout is 102.5 um by 134.3 um (``rfca_ota.area_um2`` 15203 um2 in the signoff run of
2026-12-26, the stretch row's limit being 20000 um2); it was 93.5 um by 134.6 um (13962 um2)
before the tail bank grew for the VCN diode's 20 uA. It is clean in signoff drc and lvs, pins and
device sizes included. When the signals' wiring shuts a supply port off from its trunk, the router
connects that port before the signals in its next attempt; the layout under the planted fault
``cascode_length`` needed this once the tail had grown.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/rfca_ota.toml`` points at the layout, so signoff extracts it and runs every bench on the
flat extraction. The extraction holds capacitance only (parasitics ``"c"``). We timed the loop
bench at tt, all 16 codes at both input ends in one ngspice thread, on the layout before the
resizing below (2026-12-25):

============== ========= ======== ======= ======= ========
netlist        wall time code     gain    GBW     PM
               (s)                (dB)    (MHz)   (deg)
============== ========= ======== ======= ======= ========
schematic      12.9      7        76.41   56.88   70.72
``"c"``        14.7      8        75.91   56.94   68.00
``"rc"``       1416.9    8        75.57   56.72   67.71
============== ========= ======== ======= ======= ========

The ``"rc"`` extraction (14582 resistors) runs 96 times slower than ``"c"`` and moves the figures by
0.34 dB, 0.22 MHz and 0.29 degrees. The loop, CMFB and slew benches take several minutes of CI on
two cores with ``"c"``, so ``"rc"`` would put CI far past 45 minutes, and the configuration takes
``"c"``. The loop bench names its margin devices by role
(``%M11%`` and the rest), and ``calibrate.tcl`` finds each by its model, gate net and the nets of
its drain and source (finding U4). The CMFB bench moves M9 and M10 off CMC by their nets.
Where Newton's method from the node set fails, the loop bench ramps the supplies (``.option
gminsteps=0``), and it stops with an error when CMS ends outside the supplies. With gmin stepping
one point of the sweep (ff_m40, code 12, input at 0 V) ended on a false point with CMS at 468 V,
which ngspice accepted, and ``gbw_monotonic`` failed there.

The first extracted run (2026-12-25, before the wiring allowance was raised) met every binding
row at codes one step higher than the schematic's at tt, ss_125, sf and fs, with 2.7 to 2.8
degrees less phase margin. The extracted wiring then stood at 56.7, 50.7 and 74.1 fF at A, B and
an output, over the allowance of 45, 50 and 60 fF, so the allowance was raised and the design sized
again (see "Sizing"). The figures below come from ``signoff run signoff/rfca_ota.toml`` of
2026-12-25 on the extracted layout of the resized design (by ``make signoff-rfca_ota``), beside
those of the run on the schematic of library cells before the resizing:

======= ============ ============ ============ ============ ============ ============
corner  code         gain (dB)    GBW (MHz)    PM (deg)     CMFB PM      SR+ (V/us)
        sch. / ext.  sch. / ext.  sch. / ext.  sch. / ext.  sch. / ext.  sch. / ext.
======= ============ ============ ============ ============ ============ ============
tt      7 / 7        76.41/76.67  56.88/56.24  70.72/67.28  76.21/72.60  29.61/28.86
ss_125  11 / 11      68.19/68.47  55.80/55.32  71.25/67.81  78.29/74.91  37.50/35.75
ff_m40  7 / 7        78.01/78.29  64.78/64.09  70.40/67.00  75.59/71.83  29.86/29.00
sf      7 / 7        76.53/76.80  56.78/56.15  70.91/67.47  76.05/72.46  29.71/28.88
fs      7 / 7        75.99/76.26  56.64/56.01  70.53/67.10  77.84/74.57  28.87/27.79
======= ============ ============ ============ ============ ============ ============

After extraction the supply at code 8 is 269.2 uA at most (ss_125), the spread 13.96 % (ff_m40),
the least margin 92.8 mV (sf), the CMFB's DC gain 41.08 dB at ss_125, and the common-mode
excursion 127.7 to 191.3 mV. Over 30 mismatch samples at tt, all at code 7, the least gain is
75.23 dB, the least GBW 55.18 MHz and the least phase margin 67.09 degrees. GBW rises with the
code at every corner and in every sample. Every binding row is met, the run ends in SIGNOFF PASS,
and ``faults`` caught both planted faults on the extraction. The area is 13962 um2.

With the 2 um VCN diode of the swing attempt, ``signoff run signoff/rfca_ota.toml`` of 2026-12-26
on the extracted layout (by ``make signoff-rfca_ota``) gives, at each corner's calibrated code:

======= ==== ======= ======= ====== ======== ======== ======= ======= ==========
corner  code gain    GBW     PM     CMFB PM  CMFB     SR+     CM      supply at
             (dB)    (MHz)   (deg)  (deg)    gain     (V/us)  excur.  code 8
                                             (dB)             (mV)    (uA)
======= ==== ======= ======= ====== ======== ======== ======= ======= ==========
tt      8    75.98   56.67   68.02  72.09    51.00    30.33   137.7   276.8
ss_125  13   69.18   56.36   68.61  74.43    42.22    38.38   179.6   282.1
ff_m40  7    77.88   62.06   67.59  71.62    53.40    28.87   118.7   271.4
sf      8    76.02   56.60   68.19  71.98    51.31    30.42   123.6   277.5
fs      8    75.73   56.35   67.84  74.13    49.40    29.23   173.2   275.6
======= ==== ======= ======= ====== ======== ======== ======= ======= ==========

The spread is 9.51 % (ff_m40), the least margin 76.6 mV (sf) and the area 15203 um2. Over 30
mismatch samples at tt, each at its own code, the least gain is 74.47 dB, the least GBW
55.04 MHz and the least phase margin 67.80 degrees. GBW rises with the code at every corner and
in every sample. Every binding row is met, the run ends in SIGNOFF PASS, and ``faults`` caught
both planted faults. The codes rose by one at tt, sf and fs and by two at ss_125 against the run
before the attempt.

The extracted wiring of this layout, summed over the C elements on each net of the flat
extraction (coupling counted whole on both nets), against the allowance that ``size.tcl`` keeps.
The wider tail moved A's wiring from 56.1 fF to 51.4 fF, so its allowance came down from 59 fF:

======== ========= ============== ==============
node     allowance extracted      extracted
         (fF)      (fF), side 1   (fF), side 2
======== ========= ============== ==============
A        54        51.4 (A)       49.8 (AA)
B        53        50.7 (X)       50.4 (Y)
output   76        73.9 (OUTP)    67.0 (OUTN)
======== ========= ============== ==============

Output range and noise
~~~~~~~~~~~~~~~~~~~~~~

The range and noise benches on the extracted layout of the design with the 2 um VCN diode (see
"Attempts at the stretch rows" below), from ``signoff run signoff/rfca_ota.toml`` of 2026-12-26
(by ``make signoff-rfca_ota``), each at its corner's calibrated code. The swing is the worse of
both input ends, the edges and output common mode are those of that end, and the output range
is the narrowest of both ends:

======= ==== ======= =========== ====== ====== ============= ============
corner  code gain at 3 dB edges  swing  swing  output range  output CM at
             zero    (V)         (Vpp)  60 dB  (V)           the edges
             (dB)                       (Vpp)                (V)
======= ==== ======= =========== ====== ====== ============= ============
tt      8    76.41   +-0.534     1.067  1.677  0.659 - 1.190 0.923
ss_125  13   69.75   +-0.285     0.569  0.882  0.725 - 1.005 0.863
ff_m40  7    78.25   +-0.691     1.383  1.991  0.605 - 1.292 0.946
sf      8    76.49   +-0.551     1.101  1.720  0.663 - 1.211 0.935
fs      8    76.16   +-0.496     0.991  1.568  0.648 - 1.139 0.892
======= ==== ======= =========== ====== ====== ============= ============

At the input end of 0 V, where the tail has more room, the device of least Vds - Vdsat at the
edges is M5 or M6 (the NMOS cascode under the falling output) at ss_125 and fs (101.6 and
160.4 mV), M7 or M8 at ff_m40 (140.1 mV) and M9 or M10 at tt and sf (170.8 and 163.9 mV). At
0.35 V it is M11 at every corner but ss_125 and fs, because the tail's margin is the least at
rest there. The stretch row ``swing`` (1.6 Vpp) is missed at every corner, worst at ss_125 with
0.569 Vpp. At rest at that corner M5 keeps 252 mV and M3 under it 278 mV, and the output common
mode sits 24 mV under VCM. The 3 dB edge comes while the cascode still has 97 to 160 mV, because
the output resistance falls with M5's gds long before M5 leaves saturation. The specification's
1.6 Vpp asks for each output to move 0.4 V with the gain held, which at ss_125 needs about 0.5 V
of margin on each cascode at rest; the four stacked margins there add up to 1.11 V.

The noise bench, same run, worse of both input ends at 1 MHz (0 V at every corner), with each
group's share of the noise power:

====== ==== ========= ========== ==== ======= ======== ======= ==============
corner code density   integrated quad folding of which top     cascodes, CMFB
            at 1 MHz  (uV)       (%)  mirror  flicker  sources and bias (%)
            (nV/rtHz)                 (%)     (%)      (%)
====== ==== ========= ========== ==== ======= ======== ======= ==============
tt     8    38.52     270.5      9.38 88.31   57.56    2.30    < 0.01
ss_125 13   44.42     327.6      9.21 88.21   52.55    2.57    < 0.01
ff_m40 7    34.39     221.8      8.78 89.17   64.82    2.05    < 0.01
sf     8    38.56     270.9      9.58 88.12   57.35    2.30    < 0.01
fs     8    38.54     270.8      9.08 88.59   57.82    2.32    < 0.01
====== ==== ========= ========== ==== ======= ======== ======= ==============

Both noise rows are missed at every corner, by a factor of 2.3 to 3.0 at 1 MHz and 1.5 to 2.2 in
the integral. The folding mirror (M3, M4, M3a, M4a) gives 88 to 89 % of the power, most of it
flicker noise even at 1 MHz. Its drain current noise reaches the folding nodes at full weight and
is referred to the input through the quad's transconductance, and M3's gm (1.23 mS at tt and code
8 in ``sizes.tcl``) is more than five times that of an input device (0.23 mS). The input quad gives
under 10 %.

The range bench took 18.5 to 70.9 s a corner and the noise bench 11.6 to 27.6 s, each with its
code search, in the signoff run of 2026-12-26 with the match bench, six runs at a time.

Checks of the range and noise figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/range.test`` runs the range bench at tt on the schematic and holds it three ways. The
gain of the zero-output step must match the loop bench's DC gain at the same code within 0.1 dB
at both input ends. Each edge of the swing must lie between 0.4 and 1.0 of the saturation edge
that the margins at zero output predict: forcing vd raises OUTP and lowers OUTN by vd/2 while the
cascodes' sources stay put, so the upper edge lies at twice the lesser margin of M8 and M5 and the
lower edge at twice that of M7 and M6. The schematic at tt ends the swing at 0.61 of that edge, and
the test shows the check refusing the ends doubled and halved. At each edge the least margin of
the four cascodes must be on the loaded side (M5 or M8 at the upper edge, M6 or M7 at the lower),
and the test shows the check refusing the edges swapped. The swing search itself is held to curves
made up in the test: a parabola with known 3 dB points, unequal ends in both orders, a step
0.01 dB either side of the 3 dB drop, a curve that never falls 3 dB and one that falls at one end
only (both must fail), the worse input end in both orders, and runs with no points, a word for a
number, a missing margin, an output that does not follow its forcing, a doubled step or no step
at zero.

``tests/noise.test`` runs the noise bench at tt on the schematic. The groups' densities must add
up in power to the density at 1 MHz within 1 %; the bench itself fails when the devices' noise
does not add up to the output noise within 1 %. The quad's channel noise is held to 4kT gamma gm:
with M1 and M2 reaching the folding nodes directly and M1a and M2a through the mirror's ratio k,
the quad's input-referred density is 4kT gamma sum(w^2 gm) / (sum(w gm) / 2)^2 with w = 1 or k,
which is 2 * 4kT gamma / gm * (1 + k^2) / (1 + k)^2 for four equal devices. With gamma taken as 1
and the gm of the 16 quad fingers from an operating point at the bench's code, the schematic at
tt gave 1.07 of this in power before the 2 um VCN diode and 0.99 with it (test runs of
2026-12-26), and the test holds it between 0.7 and 1.43, refusing the density doubled or halved. A second simulation opens the loop at DC (1 GH from
the E sources, the input source coupled through 1 F) and must give the bench's input-referred
density at 1 MHz within 5 %; its output density is over ten times its input density, so a run
that read the output for the input would be caught. Made-up shares blocks hold the grouping, the
1 % sum (1.1 % short fails, 0.9 % passes), the worse input end in both orders, and garbled,
unknown, unowned, incomplete or missing noise lines, which must fail.

Attempts at the stretch rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One attempt was made at the swing and one at the noise, each by ``make sizes`` with one change
and a signoff run of the benches (2026-12-26). The first extracted run of the range and noise
benches, before either attempt, is the baseline:

======= ==== ====== ======= ============
corner  code swing  density integrated
             (Vpp)  (nV/    (uV)
                    rtHz)
======= ==== ====== ======= ============
tt      7    0.963  37.28   265.8
ss_125  11   0.388  43.07   323.7
ff_m40  7    1.344  33.33   215.0
sf      7    1.028  37.30   266.1
fs      7    0.844  37.33   266.2
======= ==== ====== ======= ============

In that run M5 kept 171 mV of Vds - Vdsat at rest at ss_125 while M3 kept 352 mV, and at ff_m40
the balance was the other way (M5 543 mV, M3 227 mV). The VCN diode MBN was 0.5 um by 4 um, fed
5 uA. At 0.5 um the kit's model puts the threshold higher than the 5 um tables of ``size.tcl`` by a
different amount at each corner: the diode alone at the same current density gave 1.385 V at ss
and 125 C against 1.258 V for a 5 um device, 1.201 V against 1.134 V at tt and 1.084 V against
1.051 V at ff and -40 C (ngspice, 2026-12-26). VCN therefore stood about 0.13 V high at ss_125, where
it costs the swing most, and only 0.03 V high at ff_m40.

* Swing, kept. ``size.tcl`` now keeps the VCN diode 2 um wide or more and feeds it 20 uA (MPN
  grows from 4 to 16 tail fingers), so that the tables describe it; the diode stays the strongest
  that leaves M3 100 mV at code 15 at every corner, and comes out 2 um by 4 um. A 2 um diode at
  the same density gave 1.284 V at ss and 125 C, 1.152 V at tt and 1.061 V at ff and -40 C. The
  search also narrowed the input quad from 7.5 um to 7.0 um a device and planned ss_125 at code
  13. On the extraction every binding row is met at every corner and over the samples, the run
  ends in SIGNOFF PASS, and both faults are caught. The worst swing rose from 0.388 to 0.569 Vpp
  (ss_125), and at rest M5 and M3 now keep 252 and 278 mV there. The costs are 13 uA of supply at
  code 8 (269.2 to 282.1 uA at ss_125), 8.9 % of area (13962 to 15203 um2, the tail bank grew from
  21 to 25 columns), a slightly worse density (43.07 to 44.42 nV/rtHz at ss_125) from the narrower
  quad, and the least headroom fell from 92.8 to 76.6 mV (sf, M11 at the 0.35 V input end).
* Noise, undone. With the folding mirror at gm/Id 12 in place of 14 (``gm_id_mirror {12}`` in
  the search's choices), the search made the mirror 10.54 um a diode in place of 15.8 um and the
  cascodes 1 um long. On the schematic (signoff's ``sim --schematic`` of 2026-12-26) every binding
  row held (least gain 70.17 dB at ss_125, spread 19.63 % at ff_m40), but the density at 1 MHz rose
  at every corner, to 35.22 to 44.04 nV/rtHz against 33.33 to 43.06 on the baseline schematic. The
  mirror's thermal noise fell with its gm, while its flicker noise, the larger part, grew with the
  smaller gate area. The integral fell only from 325.2 to 314.3 uV at ss_125. The fixed tail went
  to 39 fingers, which the tail bank's three rows cannot hold, and with the tail in two rows of 32
  ``layout.tcl`` could not route VSS to one follower, so the attempt was not extracted. It was
  undone. Lowering the mirror's flicker noise needs more gate area at the same gm (a longer L),
  against the folding node's pole.

Offset, CMRR and PSRR
~~~~~~~~~~~~~~~~~~~~~

In unity feedback the loop holds INP - INN at A / (1 + A) of the input offset, so the bench reads
the offset as INP - INN at the operating point (0.01 % low at 76 dB). An injection into the input
common mode or into VDD reaches the differential output divided by 1 + T, with T the loop gain
that the probe measures in the same session, so the bench multiplies each response by
``|1 + T| / |T|`` to get the open-loop gain from that input relative to the differential gain, whose
inverse is CMRR or PSRR. The deck tightens reltol to 1e-6: at the default 1e-3 the offset, a
difference of two node voltages at the input common mode, was 0.12 mV (1.6 %) off at 0.35 V.

``signoff run signoff/rfca_ota.toml`` of 2026-12-26 on the extracted layout ran the bench over the
30 mismatch samples at tt, each at its own calibrated code (8 in 26 samples, 7 in 4):

================= ========= ========= =================== =====================
figure            mean      sigma     worst (sample)      specification
================= ========= ========= =================== =====================
offset (mV)       -0.39     4.41      -9.44 (16)          sigma at most 3
CMRR (dB)         81.6      7.35      69.70 (18)          at least 60 each
PSRR (dB)         92.4      7.86      79.73 (18)          at least 60 each
================= ========= ========= =================== =====================

The means and sigmas (over n - 1; signoff's sigma of the offset is the same 4.41 mV) and the
offset's sample farthest from zero come from ``benches/match/distribution.tcl`` on that run's
sample logs; the least CMRR and PSRR are signoff's. CMRR ranges from 69.70 to 94.10 dB and PSRR from 79.73 to
111.11 dB. The stretch row ``offset_sigma`` is missed (4.41 mV against 3 mV); ``cmrr`` and
``psrr`` are met in every sample. A sample took 8.5 to 25.4 s with its code search.

At the nominal corners (``signoff sim signoff/rfca_ota.toml match --samples 0`` of 2026-12-26, on
the extraction) the offset is under 0.1 uV, CMRR is 150.5 to 191.3 dB and PSRR 170.9 to
181.0 dB. Without mismatch the two halves are the same devices, and the extraction's unequal
wiring capacitance does not act at 10 Hz, so the common mode and the supply reach the
differential output only through numerical residue; these figures are printed as measured and
mean nothing beyond "very large".

The pair bench found that device area sets the offset's sigma: 4.97 mV for an NMOS pair of
4 um by 0.5 um devices (2 um2) on sky130A. The input quad's devices are 7.0 um by 0.5 um
(3.5 um2). Scaled by Pelgrom's law with that pair's coefficient, a plain pair of these devices
would give 3.76 mV, and the quad, which splits each side's signal current 1 : k between M1 and
M1a, weighs its two pairs by 1 / (1 + k) and k / (1 + k), which gives 0.79 of one pair, about
3.0 mV. This is an estimate from the NMOS coefficient; the PMOS coefficient was not measured. The
measured 4.41 mV also holds the folding mirror's offset, whose diodes M3a and M4a (15.8 um by
1 um) drive k times their error current into the folding nodes, and that of the top sources.
Each group's share of the offset at one sample is read out by ``benches/match/contributions.tcl``.
Every transistor's threshold shift is its threshold (``@m[vth]``) at the sample's operating point
less that in the same netlist without mismatch, and its weight is the offset that 1 mV of
``delvto`` on it alone gives in the nominal run; a group's share is the sum of shift times weight.
A PMOS threshold prints as a magnitude while ``delvto`` adds to the signed one, so a PMOS shift
counts against its weight. The script fails unless the shares add up to the sample's own offset
within 10 % and 0.05 mV. At the worst sample of the signoff run of 2026-12-26 (sample 16, code 8,
input end 0 V, on its extraction; script run of 2026-12-26):

============== ==========
group          share (mV)
============== ==========
input quad     -8.12
folding mirror -1.87
top sources    +0.54
cascodes       -0.003
CMFB, bias     < 0.001
sum            -9.45
measured       -9.44
============== ==========

At this sample the quad gives 86 % of the offset, so its gate area sets the sigma, as the pair
bench found. By Pelgrom's law, meeting 3 mV would take about (4.41 / 3)^2 = 2.2 times the gate
area of the quad, and of the folding mirror's diodes with it, since a larger quad alone leaves
the mirror's share as it is.

``tests/match.test`` runs the bench on the schematic at sample 5 (signoff's header of sample 3
with the seed set to 5), whose offset is -7.4 mV. The loop opened, a DC sweep of INP - INN in
1 uV steps over 100 uV about the bench's offset must cross zero within 1 % and 10 uV of the
bench's value; the test shows the check refusing the offset doubled and with its sign swapped. A
second deck opens the loop at DC (1 GH from the E sources, the inputs coupled through 1 F) and
drives one input, both inputs and VDD in turn at 10 Hz; the CMRR and PSRR it gives must match
the bench's within 1 dB at both input ends, and the test shows the check refusing both halved
(6 dB) or read upside down. Made-up points hold the figure code (the larger offset with its
sign, the least CMRR and PSRR, in both orders; missing, garbled or doubled lines fail), and
made-up sample logs hold the distribution: equal samples, unequal samples in both orders, a
sample without a log or without the figure, a word for a number and a figure printed twice, each
of which but the first two must fail. The shares are held to made-up runs (an NMOS and a PMOS
shift of the same sign giving shares of opposite sign, a missing threshold and a word for a number
failing, shares 1.04 mV off a 10 mV offset closing and 1.06 mV off not), and at sample 5 on the
schematic they must close on the bench's offset with the quad's share the largest (-6.34 of
-7.39 mV in the test's run of 2026-12-26).

What is left open
-----------------

* The crossing study is not complete. The OTA is known to fail at ff transistors at 125 C and at
  fs transistors at 85 C and above. There the CMFB's lvt followers lose their level shift, the
  common-mode loop runs out of range, the output common mode falls and the gain drops far under
  60 dB, and this is not mended (pending ``delta:crossing_study``).
* The NMOS reference diode MNR (two fingers of 0.59 um) is looked up in tables of 5 um devices,
  which leave out the narrow channel's higher threshold. The VCN diode was 0.5 um wide until the
  swing attempt, and its threshold stood up to 0.13 V above the tables' (ss_125).
* The output common mode sat 31 mV under VCM at ss_125 and 44 mV over it at ff_m40 (code 8) in
  the earlier run of ``tests/cmfb.test`` before the drawn diffusion, because the fixed sinks copy
  the folding mirror at another drain voltage than MD's. The error pair takes it up at a gain of
  about 40 dB.
* The common-mode loop gain falls at full swing, to 16.1 dB at ss_125 with the outputs 0.8 V
  apart in the same earlier run, where the output devices near their triode edge. In a large
  step the common mode moves 136.8 to 197.4 mV (slew bench), over the 100 mV stretch row.
* The gain cost was 1.20 dB at ss_125 (code 8) after the drawn diffusion, over the 1 dB of the
  plan. With the 2 um VCN diode, ``tests/cmfb.test``'s cost calculation gave -0.32 to 0.35 dB at the
  five corners at code 8 on the schematic (run of 2026-12-26). The range, cost and full-swing
  checks are run at code 8 only, not at each corner's calibrated code.
* The CMFB's stretch gain falls to 41.10 dB at ss_125 at code 11 in the signoff run after the
  drawn diffusion, 1.1 dB above its 40 dB row (41.52 dB in the earlier run), and to 41.11 dB in
  the run on the schematic of library cells. Drawing the error pair as two fingers of 0.5 um a
  side took it to 39.9 dB, so the pair stays one finger a side.
* ``size.tcl``'s GBW at tt, code 8, is 56.28 MHz with the wiring allowance, 5.1 % under the loop
  bench's 59.28 MHz, because the schematic holds no wiring. ``loop-predicted-gbw`` therefore
  holds the bench to the same model with the allowance taken out, 58.42 MHz (1.5 % under).
* The search that the CMFB bench uses is valid only where the loop bench finds GBW monotonic at
  the same corner and sample; the CMFB bench does not check this itself.
* The trim switches were checked at DC only; the settling after a code change is not simulated.
* The extraction holds capacitance only, because an ``"rc"`` extraction runs 96 times slower.
  Its figures at tt differ by under 0.4 dB, 0.3 MHz and 0.3 degrees, but the other corners and
  the samples were not run on it.
