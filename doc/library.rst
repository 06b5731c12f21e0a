Library notes
=============

A primitive is one Tcl dict in ``catalogue/KIT/CELL.tcl``, one key and value a line, and the cell
takes the file's name. ``tcl/build.tcl`` validates the dict in ``tclsh`` before anything is drawn,
then writes the netlist and the symbol, and runs Magic on ``tcl/magic/draw.tcl`` to draw and save
the layout. The same run writes ``CELL_abut``, a 2 x 2 array of the cell placed on its abutment
box, with its own layout and netlist. Every file is written into a scratch folder and moved into
``build/KIT/`` only when all exist, so a failed build leaves nothing behind.

Dict
----

============ ==================================================================================
key          meaning
============ ==================================================================================
primitive    ``pair`` (a pair or a quad), ``mirror``, ``array``, ``cascode``, ``bank``,
             ``ring`` or ``resistor``; the MiM array will add its own name
kit          ``sky130A`` or ``ihp-sg13g2``
device       ``nfet_01v8`` or ``pfet_01v8`` on sky130A, ``sg13_lv_nmos`` or ``sg13_lv_pmos`` on
             ihp-sg13g2 (``cap_mim_m3_1`` and ``cap_cmim`` are the kits' third devices); a
             bank also takes ``pfet_01v8_lvt`` on sky130A
W            total width of one device in um, as in the kit's schematic symbols
L            channel length in um
fingers      fingers of one device; the finger width W / fingers must lie on the 5 nm grid
pattern      devices along each row, one capital letter a finger, rows separated by ``/``
             (``ABBA``, ``AABBBBAA``, ``ABBA/BAAB``); letters A and B make a pair, A to D a quad
dummies      dummy fingers at each row end, 1 or more
ring         ``ptap`` for NMOS, ``ntap`` for PMOS, or ``none`` (tap bars above and below the
             rows, no ring)
ratio        mirror only: output fingers over input fingers, a whole number of 1 or more
form         mirror only: ``plain`` or ``cascoded``
bits         array only: bits of the binary-weighted array, 1 to 6
devices      bank only: a dict from each letter of the pattern to ``{gate NET source NET drain
             NET}``
segments     resistor only: series segments of each resistor, 1 or more
============ ==================================================================================

Every row of the pattern is repeated until each device has its fingers, so ``ABBA`` with 4
fingers a device draws ``ABBAABBA``. All rows must have the same length, and every device must have
the same number of fingers in the pattern. A finger count that is no multiple of the letter's count in the pattern is an
error. Validation also rejects an unknown or missing key, a key given twice, a length off the grid,
a finger width or length below the device's minimum (0.42 um and 0.15 um for the sky130A 1.8 V
devices, 0.15 um and 0.13 um for the SG13G2 low-voltage devices), a device the kit does not
accept, a kit the library does not know and a ring that does not tap the device's body.

A finger must also be wide enough for its strips to carry the whole contact stack: the diffusion
contact, the local column, the cut, the low column and the via to the high layer, each with its
enclosure. On sky130A that is 0.25 um, below the device minimum, so it never binds. On ihp-sg13g2
the Via2 with its Metal2 end enclosure (V2.a, M2.c1) needs 0.33 um, and a narrower finger is
refused with those rules named. The kit's own PCells draw fingers down to 0.15 um with a widened
diffusion at each contact, which the row code does not draw.

A mirror takes the pair's keys, where W, L and fingers describe the input device ``A``, plus
``ratio`` and ``form``. Its pattern holds ``A`` and the output ``B``, ratio times as many ``B`` as
``A`` in every repeat (``BBBAABBB`` for 1:3). The cascoded form adds a row of cascodes above every
row of the pattern, whose diffusion breaks between input and output cascodes.

An array takes the pair's keys, where W, L and fingers describe one unit, plus ``bits``. Its
pattern names each finger by its bit's digit, and every repeat must hold 2^i times as many fingers
of bit i as of bit 0. The catalogue arrays use ``323132303231323`` in both of their two rows: the
LSB sits in the middle, every other bit is placed in pairs about it, and the bits alternate along
the row (bit 3 at odd distances from the centre, bit 2 at 2 and 6, bit 1 at 4), so every bit's
centroid is the array's centre. Because all units share ``S`` and ``D``, any strip can be shared
and the pattern has no parity rule.

A cascode pair takes the pair's keys. Its two devices ``A`` and ``B`` share the gate ``G`` and
have their sources and drains apart, as the cascodes of a differential branch do, so the
diffusion breaks wherever the pattern changes device and the pattern has no parity rule. Its
ports are ``DA DB SA SB G B``.

A bank takes the pair's keys plus ``devices``, which names every letter of the pattern by its
gate, source and drain nets. It holds any number of devices of one type and finger size. W, L and
fingers describe device ``A``, and every other device takes as many fingers as the pattern gives
it against ``A`` (``ABB`` with 2 fingers gives ``A`` two fingers and ``B`` four), so a bank can
hold a tail family whose sources differ in finger count. We use it for
bias generators and current sources whose devices share a few nets in no fixed way, such as a
diode ``A`` (gate and drain ``G``) with the sinks ``B`` and ``C`` on the same gate:

.. code-block:: tcl

    devices {
        A {gate G source S drain G}
        B {gate G source S drain DB}
        C {gate G source S drain DC}
    }

Each device must have exactly the keys gate, source and drain, every letter of the pattern must
have a device and every device a letter in the pattern. A net is a SPICE name (a letter, then
letters, digits or ``_``). ``B`` is refused in any case, because it is the body, and so are two
names that differ only in case and two devices on the same three nets. The ports are the gate
nets in letter order, then each device's source and drain in letter order, every net once, then
``B`` (``G S DB DC B`` above). The rows are drawn as in the cascode pair. Each finger turns to
share a strip with its left neighbour where it can, the diffusion breaks wherever two neighbours
share no net, and the pattern has no parity rule. All letters form one matched group.

The kit table lists, apart from the devices of every primitive, a ``bank_devices`` dict of
devices that only a bank takes. On sky130A it holds ``pfet_01v8_lvt`` (minimum L 0.35 um,
minimum finger width 0.42 um, body ``ntap``), which the followers of the OTA's CMFB use, and on
ihp-sg13g2 it is empty. The other primitives refuse these devices with the key ``device``. An
lvt device is drawn with the same rows, but its gates and dummies are painted on Magic's
``pfetlvt``, which the entry's ``gate`` key names and which adds the LVTN implant, and Magic
extracts it as ``sky130_fd_pr__pfet_01v8_lvt``.

The catalogue holds ``nmos_bank_bias`` (the diode and two sinks above, ``CCBBAAAABBCC``) and
``pmos_bank_tail`` (a diode and three sources on one gate, ``AABBCCDD/DDCCBBAA``) in both kits,
and ``pmos_bank_lvt`` on sky130A: three lvt devices on the gates ``GA`` to ``GC`` with their own
sources and a common drain ``D``, in ``ABCCBA``, which breaks after the first and before the last
finger. ``pmos_bank_family`` on sky130A holds a tail family of unequal counts: a diode ``A`` and
the sources ``B`` and ``C`` on one gate, with 4, 8 and 4 fingers of 1.89 um by 1 um in
``BCCBBAAB/BAABBCCB``, so every change of device falls on ``S`` and all three share one centroid.
All of them and their arrays pass drc, lvs and pex (``signoff run --only drc,lvs,pex`` of
``build/bank/bank_sky130.toml``, ``build/bank/family.toml`` and ``build/bank/bank_sg13g2.toml`` on
2026-12-25), and signoff's prims configurations list them.

A standalone guard ring takes the keys ``primitive ring kit ring width height``: a ``ptap`` or
``ntap`` band around an empty box of the given inner size, at least three contacts long on
each side. Its only port is ``B``. Each error names the key, the value and the rule, and the build exits 1.

Resistors
---------

A resistor cell holds two matched resistors ``A`` and ``B`` of the sky130A device
``res_xhigh_po_0p35`` in one row of series segments, with a dummy segment at each end, inside a
``ptap`` ring. It takes the keys ``primitive kit device W L segments pattern ring``. L is the
length of one resistor and W must be the device's 0.35 um. The pattern is one row of ``A`` and
``B``, as many of each, repeated until each resistor has its segments, so ``ABBA`` with 4
segments draws ``ABBAABBA`` and puts both resistors on one centroid. Any other kit or device is
refused with the key ``device``.

=========== ===================================================================
port        net
=========== ===================================================================
``PA MA``   the ends of ``A``, from its first segment to its last
``PB MB``   the ends of ``B``
``B``       the ring, which also holds both dummies at both ends
=========== ===================================================================

Every segment is drawn by the kit's own Magic generator (``sky130::sky130_fd_pr__res_xhigh_po_0p35_draw``
with the kit's defaults and no guard ring), one call a segment. The generator always draws at the
origin, so each segment is moved to its place before the next is drawn. The segments stand
0.48 um apart, and the ring keeps 0.48 um from the heads, as the generator's own guard ring does.
The chain of each resistor is joined head to head, alternately over the top and the bottom, by a
met2 track with a via on each head's met1. No other device is drawn. Magic extracts every segment
as one ``sky130_fd_pr__res_xhigh_po_0p35`` with its own ``l`` and no ``w``, top head first, and
the netlist lists them the same way, dummies included (``XD1 B B B``). Note that signoff's LVS
combines series segments and compares no resistor length, so it passes a netlist with the wrong
``l``. ``tests/resistor.test`` therefore extracts the cell and holds every segment's ``l`` to the
netlist's.

The library chooses the segment length. In the kit's model every segment carries two heads of
188.2 / (W - 0.056 - 0.0672 x (0.69 - W) + 1.41) ohm and a body of 2000 x (l - 0.0592) / (W -
0.056 - 0.0672 x (0.69 - W)) ohm, which at W 0.35 um is 111.95 ohm a head and 7375.9 ohm/um. The
segment length is solved so that the segments in series equal one device of length L, then
rounded to 0.01 um, which keeps half a body on the 5 nm grid. Because the body loses 0.0592 um of
its length per segment and the two heads add only the equivalent of 0.030 um, each segment is
drawn slightly longer than L / segments. A segment below the generator's 0.5 um, or a count whose
rounding leaves the pair more than 1 % from one device, is refused with the key ``segments``
(146 segments of L 70 um are accepted, 147 are refused at 1.02 %).

``res_xhigh_pair`` holds the OTA's RP and RN (0.35 um x 70 um each) as 4 segments of 17.52 um in
``ABBA``. By the model the chain is 516055 ohm against 516103 ohm for one device (-0.009 %). An
ngspice operating point at tt with 0.1 V across each (test ``resistor-ngspice`` of
``tests/resistor.test``, 2026-12-25) gave 516040 ohm for each resistor against 516103 ohm, or
-0.012 %. The cell and its array pass drc and lvs (``signoff run build/res/res.toml --only
drc,lvs`` on 2026-12-25), and so does the case ``resistor_abab`` (3 segments of 10.02 um in
``AB``, each resistor ending on a top head).

The abutted array is of little use for a resistor, because a block places one pair, but it is
built as for every cell and passes drc and lvs. It showed that Magic derives the URPM implant,
a layer grown with bloat-all, only the first time a cell is written to GDS in a session, so the
array's copy of the cell had none and extracted as ``res_generic_po``. The draw script therefore
reads the saved cell back before it writes the array.

The own dummies, ring and centroid tests read MOS fingers and print n/a for a resistor cell.
Its dummy segments and its ring are held to ``B`` by signoff lvs, and the cell also passes pex
(``signoff run build/res/res_full.toml --only drc,lvs,pex`` on 2026-12-25) and is listed in
``signoff/prims_sky130.toml``.

Rows
----

Every primitive made of MOS fingers is drawn by one engine (``tcl/delta/fingers.tcl``) from its
devices, each a letter with a gate, source and drain net, and from its rows of letters.

===================== ========================================================================
primitive             devices
===================== ========================================================================
pair, quad            ``A`` to ``D``: gate ``GA`` to ``GD``, source ``S``, drain ``DA`` to
                      ``DD``
mirror, plain         ``A``: gate ``IN``, source ``S``, drain ``IN``; ``B``: gate ``IN``,
                      source ``S``, drain ``OUT``
mirror, cascoded      ``A`` and ``B`` with drains ``XA`` and ``XB``; cascodes ``C``: gate
                      ``VC``, source ``XA``, drain ``IN``, and ``D``: gate ``VC``, source
                      ``XB``, drain ``OUT``
array                 bit ``0`` to ``5``: gate ``G0`` to ``G5``, source ``S``, drain ``D``
cascode               ``A``: gate ``G``, source ``SA``, drain ``DA``; ``B``: gate ``G``,
                      source ``SB``, drain ``DB``
bank                  every letter of the pattern, with the nets that ``devices`` gives it
===================== ========================================================================

Fingers share one diffusion, and each finger turns so that the strip it shares with its left
neighbour carries a net of both. In a pair every change of device must fall on the common source
``S``, so every change must fall on strips of one parity; ``ABAB`` is refused for that reason.
Where two neighbours share no net, as the input and output cascodes do, the diffusion is broken:
the break takes the slot of one finger, without a gate, so the two strips beside it stand L
apart. Where L is under the spacing of two diffusions (0.27 um on sky130A, difftap.3, and
0.21 um on ihp-sg13g2, Act.b), the break is wide: two slots around an empty strip, which leaves
the strip's width and two gate lengths between the diffusions, so the cascode pairs and cascoded
mirrors of both kits can be drawn at the least L. A break needed by one row is drawn in every row,
which keeps the rows equally long and the fingers of all rows in line.

Note that a pattern of one finger a letter puts drains at both row ends. In ``ABBA`` the two end
strips are ``DA`` and the single middle drain is ``DB``, so ``DA`` carries twice the junction area
of ``DB``. ``AABBBBAA`` puts sources at the row ends and gives each drain two interior strips, and
is the form to use where drain capacitance must match. ``nmos_abba`` keeps the one-letter form
that its issue asked for; ``pmos_abba`` uses the doubled form.

The netlist gives every finger and dummy the drawn area and perimeter of its drain and source
(``ad``, ``pd``, ``as``, ``ps``). Each strip is drawn as wide as the row's strip pitch less L and
as high as the finger, and its area and its whole perimeter, the gate edges included, are split
equally between the fingers on either side of it. A strip at a row end or beside a break belongs
to one finger. This is how the kits' own symbols count the strips of a device of ``nf`` fingers,
and it agrees with Magic's extraction, which splits a shared strip in halves. The values are in
um2 and um on sky130A and carry ``p`` and ``u`` on ihp-sg13g2, as each kit's netlists write them.
``tests/diffusion.test`` holds the sums on every net of a pair, a mirror and a cascode cell of
both kits to ``signoff extract`` of the same cell within 1 %.

Dummy fingers end every row. Their gates, and the diffusion outside them, are tied on li to the
ring, which is the off rail ``B`` of both polarities. The netlist lists each dummy as a device, so
LVS counts them.

The contact columns on each strip span the diffusion's height. On a narrow finger a column
would stay under its layer's minimum area (M1.d and M2.d on ihp-sg13g2), so it is widened to the
least width that meets the area, keeping its parity so that it stays centred, and the strips
widen with it where the column spacing asks for it. On ihp-sg13g2 the Metal2 column widens below
a finger of 0.54 um and the Metal1 column below 0.355 um. The sky130A columns meet their areas
from the device minimum on.

The first row of the pattern is drawn on top. In two dimensions the common centroid also
balances the drains: ``ABBA/BAAB`` gives ``DA`` two end strips in the upper row and ``DB`` two in
the lower one. The quad needs two fingers a letter, because with one finger a letter every change
of device in ``ABCD`` falls on strips of both parities. ``AABBCCDD/DDCCBBAA`` puts the centroids
of all four devices on one point.

A row's height above and below its diffusion follows its own pad levels and tracks, so a row with
three gate nets is taller on the side that holds two of them. Validation judges a common centroid
by row index, which holds as drawn only at one row pitch wherever the letters of a matched group
are spread over the rows unlike each other (``AABB/CCDD/DDCC/BBAA``, but not ``ABBA/BAAB`` or a
cascoded mirror). Such a cell is drawn with every row as tall as the tallest reach of any row on
each side, which stacks its rows at one pitch; every other cell keeps each row's own height. ``BAABBCCC/DDDAADDD/CCCBBAAB`` is such a quad: its rows hold three letters
each, and at their own heights the centroids of ``GB`` and ``GC`` lay 30 grid units below that of
``GA`` on sky130A.

Routing
-------

Gate nets, in the order of the device letters, are contacted alternately above and below the
row, one poly pad a finger, each net on its own pad level, and joined by a gate strap on met1 a
level. In a pair ``GA`` and ``GC`` lie above the row and ``GB`` and ``GD`` below it; in a mirror
the one gate net of a row lies above it, and in an array ``G0`` and ``G2`` lie above and ``G1``
and ``G3`` below. ``S`` and ``D`` of an array both have tracks on both sides. Straps are as tall as a via so that a bus can land on
them. Each source and drain strip carries a met1 strap with a via to a met2 riser, which reaches
its net's track on met1. A net that every device of the row touches (``S``) has a track on both
sides, and every other net has one on the side of its device's gate. In a pair the tracks above
are ``S`` and ``DA`` and below ``S`` and ``DB``, and every shape above the row has its mirror
image below, so the two drains see the same wiring. Short gates widen the strips, so that
neighbouring gate pads keep the poly spacing.

The pad levels stand one level pitch apart: the taller of a local pad plus its spacing and a
strap plus its spacing, and on sky130A at least the poly contact with the NPC that Magic grows
around it on both sides plus the NPC spacing (0.17 + 2 x 0.1 + 0.27 = 0.64 um). Closer levels
let Magic bridge the NPC of staggered pads on neighbouring gates, and at L from 0.215 to 0.245 um
the bridge left a notch under the NPC width (finding W2). ihp-sg13g2 has no NPC layer.

A net whose lines the rows do not join themselves gets a met2 bus beside the rows: with more than
one row every net, and in one row a net with both a strap and a track, such as ``IN`` of a plain
mirror. Nets with lines above a row get a bus on the left, nets with lines below it a bus on the
right, and ``S`` both. The buses sit over the dummy fingers and, where there are many, beyond
the row ends, and the ring moves out to keep its clearance from the track ends. A bus that
joins a gate strap to the track next to it is lengthened about its middle to the high layer's
minimum area (0.144 um2 on ihp-sg13g2, M3.d). A side of a row whose only line is a gate strap,
as a bank can have, keeps the ring's clearance from its local pads, which reach past the strap.
Rows are spaced so that facing risers of neighbouring rows keep the met2 spacing. Inner nets such as ``XA`` and
``XB`` are labelled on their tracks but are no ports, so that an extraction names them.

A ring is a closed tap band with contacts on li and met1 along every side, labelled ``B``. The
cell's abutment box lies on the ring's outer edge, and an ``ntap`` ring sits in an n-well that
covers the whole cell. The contacts sit half a cut spacing in from both edges of the band, so two
rings abutted side by side keep the licon and mcon spacing. Every port is labelled on met1 in the
cell, in the order of the ports (``DA DB GA GB S B`` for a pair, ``IN OUT S B`` or ``IN OUT VC S
B`` for a mirror, the bank's nets as above).

With ring ``none`` the cell has no ring, but its body is still tied inside the cell, so that it
passes LVS and latch-up rules on its own: a tap bar of the body's kind runs above and below the
rows across the whole cell, contacted like a ring side, and a li strap at each side joins the
dummies to both bars. ``B`` is labelled on the lower bar, and a PMOS cell keeps the n-well over
the whole cell. Bars above and below keep every finger within the latch-up distance of a tap
however long the row is, which bars at the row ends would not. A block that places such a cell
inside its own ring abuts it on the bars.

Latch-up
--------

Every point of a cell's diffusion must lie within the kit's latch-up distance of a tap contact:
14.915 um on sky130A, the distance that Magic's deck grows from the tap contacts for LU.2 and
LU.3, and 20 um on ihp-sg13g2 (LU.a, which the deck applies to PMOS only and the library to
both). The library measures the distance from each diffusion island to the contact rows of the
ring's top and bottom sides, the bars and any strips, and to the contact columns of the ring's
left and right sides. The worst point of an island lies at its worst height and its worst x at
once, so the island's distance is the smaller of the two, and a narrow ringed cell can hold taller
fingers than a wide one or one with ring ``none``, which has no side contacts.

Where rows stack past that distance, the cell draws a tap strip across the inside of the ring
between two rows, contacted like a ring side and joined to the ring or to the bars' li straps, so
it is ``B``. Going down from the top row, the first row out of reach takes a strip below it, then
one above it, until every row is reached. A cell whose rows must keep one pitch for its common
centroid (see Rows) takes a strip in every gap or in none. A single finger that lies past the distance with taps on
both sides is refused at validation with the rule named. For a cascode pair of two fingers with L
10 um in its ring, the tallest finger passes at 27 um on sky130A and at 36.91 um on ihp-sg13g2,
where the ring's sides bind. With ring ``none`` a pair of L 0.5 um passes up to 26.625 um on
sky130A and 36.575 um on ihp-sg13g2.

Abutted arrays
--------------

``CELL_abut`` holds instances ``x1`` (lower left), ``x2`` (to its right), ``x3`` (above ``x1``)
and ``x4``. The rings of neighbours touch, so ``B`` is one net, and every other port is brought
out once an instance with the instance's number (``DA_1`` to ``S_4``, then ``B``). Its netlist
calls the cell four times and repeats no instance count.

Blocks
------

A block places built cells and routes between their ports. ``place.tcl`` reads a cell's
``.mag`` (its ``FIXED_BBOX``, port labels and n-well) and places it by the lower left corner of
its abutment box, which must lie on the 5 nm grid, in one of Magic's orientations:

=========== ===================================== ===================
orientation meaning                               Magic ``getcell``
=========== ===================================== ===================
``N``       as drawn                              ``0``
``FN``      mirrored about a vertical line        ``h``
``FS``      upside down                           ``v``
``S``       turned by 180 degrees                 ``180``
=========== ===================================== ===================

Every port of the cell needs a net at the instance, and the n-well is on the net of ``B``.
``abut`` puts one instance against another's box on a given side. ``well_problems`` returns every
pair of instances whose wells are on different nets and whose boxes stand closer than the kit's
``well_space`` plus both overhangs, naming both cells and nets, and ``abut`` refuses such a pair
when it is given the kit. ``port`` returns an instance's rectangles of a port on one layer.

``wire.tcl`` draws on the kit table's ``block`` layers (met2 to met4 on sky130A, Metal3 to
Metal5 on ihp-sg13g2): a straight wire between two points or port rectangles, at least the
layer's least width; a via stack from one layer up to another, each via region at the kit's size
with metal pads that cover it by the larger overlap on every side and hold the least area; and
the mirror image of a list of shapes about a vertical axis. ``tests/place.test`` covers both
files.

Symbols
-------

The xschem symbol is a primitive symbol with the format ``@name @pinlist @symname``, so xschem
writes a call to the cell's subcircuit and never an empty subcircuit of its own. Pins are placed
by name: gates (``G`` and names that begin with it), ``IN`` and ``VC`` on the left, ``S`` on top,
``B`` at the bottom and every other net, drains and ``OUT`` among them, on the right. The pins
follow the port order. The catalogue banks name their gate nets ``G`` or ``GA`` to ``GC`` so that
the gates sit on the left. A test netlists a schematic of every symbol and compares each call
with the ``.subckt`` line.

Own checks
----------

``tcl/check.tcl`` runs Magic to flatten a layout and extract the flat copy, then judges what
Magic wrote: the devices of the ``.ext`` file and the shapes of the flat ``.mag``. It compares both
with the inventory that the dict states, and a missing, empty, hierarchical or unreadable
extraction fails.

============ ==================================================================================
test         passes when
============ ==================================================================================
dummies      the fingers by gate net equal the dict's, and every row begins and ends in the
             stated number of fingers with their gate on ``B``
ring         the fingers equal the dict's; a flood fill from outside, over the tap shapes of the
             stated kind on a grid compressed to their edges, reaches no channel (it also steps
             diagonally, so shapes that meet at a corner do not close the ring); and each side
             beyond the channels carries a tap contact joined to the label ``B`` through tap, li
             and met1
centroid     the fingers equal the dict's, and in every matched group the area-weighted
             centroid of each device's channel shapes, summed in integer grid units, equals
             every other device's exactly
============ ==================================================================================

The dummies and centroid tests judge rows of fingers, so on a standalone ring they print that
the primitive has none. On a pair with ring ``none`` the ring test prints n/a, because the tap
bars are no closed band; LVS holds the bars and the dummies to ``B``. The ring test judges a standalone ring by the hole that its taps enclose,
which must be at least the stated inner size, and by the contacts on each side of that hole.

An extracted device is told by its gate and its two diffusion nets, which name its letter in the
dict, so the two devices of a mirror, which share their gate, are told apart by their drains. The
matched groups are all devices of a pair, quad, array or bank, and in a mirror the input and
output (``A`` and ``B``) and, in the cascoded form, the two cascodes (``C`` and ``D``). A message
names a device by its gate net, or by its drain where other devices share the gate.

The centroid test applies where the dict's rows put the devices of every group on one centroid,
breaks counted as finger slots (``ABBA``, ``AABBBBAA``, ``ABBA/BAAB``, the quad, ``BBBAABBB``).
A cascode pair is one group of ``A`` and ``B``, and a bank one group of all its letters, so the
test judges a bank whose pattern puts every device on one centroid (``CCBBAAAABBCC``, or
``ABCCBA`` where the breaks fall symmetrically) and prints n/a for any other.
For any other pattern, such as ``AB``, it prints that the pattern states no common centroid and
judges nothing.

``make check-dummies``, ``make check-ring`` and ``make check-centroid`` run them on every catalogue
cell. Each planted fault in ``tests/faults`` (a deleted ring segment, a missing dummy, a finger
shifted by one grid unit) must make one of them fail, which signoff's ``faults`` check confirms.
The fourth, bits 0 and 3 of the array exchanged, must fail the specification row
``array_monotonic``.

Kit tables
----------

``tcl/delta/kits/KIT.tcl`` holds every layer name and rule value of a kit. Each rule is one
``rule`` line with its value and its name in the kit's rule deck, so that a validation error can
name the rule it applies. No other file holds a kit number, and no primitive tests a kit's
name. A device entry may name its gate layer with a ``gate`` key, a role of the table's
``layers``, and without it the gates are drawn on ``nfet`` or ``pfet`` by the device's polarity.
The routing is written for a stack of five roles, which each kit maps to its own layers:

======== =============== ================
role     sky130A         ihp-sg13g2
======== =============== ================
local    li              Metal1
cut      mcon            Via1
low      met1            Metal2
via      via1            Via2
high     met2            Metal3
======== =============== ================

Contacts land on the local layer, which also ties the dummies to the ring. Gate straps and tracks
run on the low layer, risers and buses on the high layer. The kit table also gives the border
that Magic adds around a cut or via type, the suffix of sizes in netlists (none on sky130A, whose
models take um, and ``u`` on ihp-sg13g2, whose models take metres) and the type names that Magic
saves, which the own checks read. Where a kit has a wide-metal spacing rule on its local layer
(SG13G2 M1.e), the gate pads keep that spacing from the contact columns. The wider spacing for
metal past 10 um (SG13G2 M1.f, M2.f and M3.f) or 3 um (sky130A met1.3b and met2.3b) is never
needed, because the drawing keeps every metal rectangle within that width and refuses a layout
that has one. The dummy strap of a finger taller than 10 um on ihp-sg13g2 is therefore drawn
10 um high about the row's middle. Lengths are converted to Magic's
internal units (5 nm, from ``magscale 1 2``) in ``grid.tcl`` only, and a length off the grid is
refused, never rounded.

Primitives still to come
------------------------

* The MiM capacitor array.
