The generator
=============

``ibkeep`` draws a footed domino cell from a short text spec. The spec gives the pull-down
network (PDN) as a series/parallel expression of the input pins, the keeper type and the device
sizes. From it the generator builds the transistor netlist, splits every device into fingers,
orders the fingers along Euler trails or folds each device, places them in columns on the hd site
grid, gives every column a gate contact, routes the cell on li1 and met1, and rebuilds the
connectivity from the drawn shapes to check it. The cell is 2.72 um high and a whole number of
0.46 um sites wide, so it abuts the kit's hd cells in a row.

``ibkeep gen cells/NAME/NAME.spec -o build/cells/NAME`` writes the views below into a fresh folder,
which replaces the old one only when every view is written. ``ibkeep check build/cells/NAME``
repeats the check on the written JSON and exits non-zero on any finding, and ``ibkeep spec FILE``
reads a spec and prints its devices without drawing anything.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - View
     - Contains
   * - NAME.cdl
     - the transistor netlist, for LVS and simulation
   * - NAME.mag
     - the Magic layout
   * - NAME.lef
     - the abstract, with the signal pins on li1
   * - NAME.json
     - every shape and label with its net, which ``ibkeep check`` reads
   * - NAME.check
     - the check report

Cell spec
---------

A spec holds one statement a line, and ``#`` starts a comment. This is dom_or8_mk_1:

.. code-block:: text

   # eight-input domino OR, modified keeper, drive 1
   cell      dom_or8_mk_1
   function  A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7
   keeper    modified
   size pdn        0.42
   size foot       0.84
   size precharge  0.42
   size keeper     0.42/0.15 0.42/0.15
   size inverter   1.00 0.42

Every statement may appear once and in any order, and lines may end in LF, CR LF or CR. A size is
``W`` or ``W/L`` in um on the 0.005 um grid, with L in steps of 0.01 um because the gate is
centred on its column, and L is 0.15 um where it is not given. Every
statement is needed except the pin sizes and ``size sleep``, which only the sleep keeper needs.

.. list-table::
   :header-rows: 1
   :widths: 16 36 8 40

   * - Statement
     - Form
     - Units
     - Limits
   * - cell
     - ``cell NAME``
     -
     - the name rule below
   * - function
     - ``function A0 | (A1 & A2)``, with ``&`` for series and ``|`` for parallel
     -
     - at most 16 inputs, parentheses at most 16 deep
   * - keeper
     - ``keeper conventional``, ``modified``, ``stacked`` or ``sleep``
     -
     -
   * - size pdn
     - ``size pdn W``, every PDN device without a size of its own
     - um
     - nfet
   * - size PIN
     - ``size A1 W``, the PDN device of one pin
     - um
     - nfet, a pin of the function
   * - size foot
     - ``size foot W``
     - um
     - nfet
   * - size precharge
     - ``size precharge W``
     - um
     - pfet
   * - size keeper
     - ``size keeper W/L``, and a second ``W/L`` for the modified keeper's nfet or the stacked
       keeper's second pfet
     - um
     - pfet (nfet for the modified keeper's second device), the only devices that may be longer
       than 0.15 um
   * - size inverter
     - ``size inverter WP WN``, pfet first
     - um
     - pfet and nfet
   * - size sleep
     - ``size sleep W``
     - um
     - nfet, keeper sleep only

The nfets are nfet_01v8 and the pfets pfet_01v8_hvt. A device wider than one finger is split into
equal fingers (see below), and every finger must fall inside the legal sizes of
src/hd_template.hpp, which ngspice runs at every corner:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Device
     - W of one finger (um)
     - L (um)
   * - nfet_01v8
     - 0.42 to 0.65
     - 0.15 to 4
   * - pfet_01v8_hvt
     - 0.42 to 1.00
     - 0.15 to 0.25
   * - pfet_01v8_hvt
     - 0.42 to 1.00
     - 0.65 to 4

The reader also refuses a spec past these limits, which keep the parser's recursion and the
router's grid small:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Limit
     - Value
     - Refused on
   * - inputs
     - 16
     - the function line
   * - nesting of parentheses
     - 16
     - the function line
   * - name length
     - 40 characters
     - the cell or function line
   * - cell width
     - 40 sites (18.4 um)
     - the size line that adds the most sites to the wider row

The width is checked against a lower bound before anything is placed. Every finger takes
``ceil((L + 0.27) / 0.46)`` sites. The nfet row holds the PDN, the foot, the inverter nfet and any
keeper or sleep nfet, and the pfet row holds the precharge, the keeper pfets and the inverter pfet.
Each row needs one more site at each side. When the wider row needs more than 40 sites, the spec
is refused on the line that adds the most sites to it, or the first of them on a tie. For example,
``size precharge 42`` on an OR8 with a 1.00 um inverter pfet (tests/cases/limits/or8_least.spec) gives a pfet row of 46 sites.

Cell and pin names begin with a letter, hold only letters, digits and ``_``, and are at most 40
characters long. The names below belong to the cell's own nets and are refused for a cell or a pin
without regard to case, because netgen and ngspice read the CDL that way. For the same reason two
pins may not differ only in case, and a cell may not share its name with one of its pins. Every
input pin name of the hd cells except CLK and SLEEP is accepted, S, S0, CLK_N and SLEEP_B among
them.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Name
     - Net
   * - VPWR, VGND, VPB, VNB, VDD, VSS, GND
     - supplies and bodies
   * - CLK
     - clock
   * - SLEEP
     - sleep input of the sleep keeper
   * - X
     - dynamic node
   * - Z
     - output
   * - FOOT
     - between the PDN and the foot
   * - KEEP
     - between the modified keeper's pfet and nfet
   * - STACK
     - between the stacked keeper's two pfets
   * - SER1, SER2, ... (SER and any digits)
     - between series devices of the PDN
   * - PDN, PRECHARGE, KEEPER, INVERTER
     - none, but ``size`` names these devices, so a pin of that name could get no size of its own

A spec that breaks a rule is refused with one line on stderr and exit status 2, and ``gen`` writes
nothing. The line gives the file, the line number and the reason. Errors in a function also give
the column as the file has it, counting from 1 with a tab as one character:

.. code-block:: text

   tests/cases/spec/nesting_17.spec:3: function: parentheses nested deeper than 16 at column 27

A file that cannot be read is refused on line 0 with the system's reason, for example
``/proc/self/mem:0: cannot be read: Input/output error``.

Rows and columns
----------------

The nfet diffusion sits on y = 0.235 um and the pfet diffusion hangs from y = 2.485 um, as in hd.
A device wider than one finger (nfet 0.65 um, pfet 1.00 um) is split into equal fingers on the
5 nm grid, and a width that splits into no legal fingers is refused (an nfet of 0.70 um would need
two fingers of 0.35 um). The CDL keeps the device's total width.

Each finger is one column. A column is ``ceil((L + 0.27) / 0.46)`` sites wide and its gate sits in
the middle of its own sites. Diffusion contacts sit on the column boundaries, which are all on the
router's 0.23 um grid, so every contact's li1 strip is exactly one router column wide and no wire
meets a contact 10 nm off. The first and last boundary of a row are one site in from the cell's
sides, which keeps difftap.3 against any neighbour. An empty slot between two strips of one row is
1.5 sites wide, so the contacts on both sides stay on the grid. Where two fingers of different width
share a contact, the boundary moves by half a site, which gives the wider side room for poly.7 and
keeps poly.4 from the narrow gate.

The nfet and pfet devices are ordered along Euler trails of their diffusion graphs (Boost Graph
holds the graph, Hierholzer's walk runs over it, and odd vertices are paired first so a component
takes the fewest trails). Up to 400 seeded trail orders are tried, each three ways: as walked,
broken at every inner supply contact (VGND in the nfet row, VPWR in the pfet row), and broken there
and also wherever a PDN input's finger meets a finger of another kind. A break costs an empty slot
and gives the router free columns beside the PDN. At a supply contact it costs no wire, because both
sides reach the rail. Between an input and the foot it costs a second FOOT contact and a wire. Two
inputs are never broken apart, so no inner node of a stack is. Each pfet trail is then placed where its
gates sit over nfet gates of the same net, over empty nfet slots, or over an nfet of the modified
keeper's pair (see below), but never over a PDN input, whose pin needs the band between the rows.

Candidates are ranked first by the number of PDN inputs whose gate misses the li1 tracks, then by
how much stands among or beside the inputs (other nfets and empty slots among them, pfets over or
next to them, and one more where the inputs reach neither end of the row), then by width, then by a
wire length estimate (the span of every signal net's terminals), then by the number of shared gate
columns. A pfet beside an input's column holds that input's gate contact low (licon.9 with psdm.5a),
right where the li1 channel of X runs. A net with diffusion in both rows (X, Z, KEEP) costs half a
site of rank unless its two terminals share a boundary, and costs nothing where that boundary is a
cell end. Placements that differ only by swapping inputs that sit between the same two diffusion
nets with the same width (the inputs of an OR) are drawn once.

An input's gate must sit on an li1 track (x = 0.23 + 0.46 i um) because the PDN columns are one
site apart, so a pin cannot reach a track sideways past its neighbours' li1. An empty slot that would
leave the PDN after it half a site off the tracks is therefore two sites wide instead of 1.5. The
OR8 cells are the usual case: the ranking puts the PDN as one strip at an end of the row with the
foot and the inverter beside it, which made dom_or8_mk_1 20 sites and dom_or8_1 18 sites wide, where
they were 16 sites before the pins had to be reachable.

Folded devices
--------------

A series stack whose devices are split into fingers does not draw from Euler trails. The trail
walks down one copy of the stack and back up the other (X A SER1 B ... FOOT ... B SER1 A X), so the
two fingers of an input sit far apart and every inner node of the stack needs its own wire, nested
over the others. No such drawing of dom_fam_and4_mk_pdn084 routed within the budget.

The generator therefore also places every nfet device folded. Its fingers sit side by side and
alternate, so that neighbours share a contact, with one terminal on the outside and the other
inside. An input with two fingers between X and SER1 becomes ``X | A | SER1 | A | X`` or
``SER1 | A | X | A | SER1``, and its two gate columns are adjacent. The folded devices are joined
into strips wherever their end nets meet, in a random order and with a random side outwards, over
the same 1200 attempts as the trails. Two in three attempts break the strips as they break the
trails, which can part the foot's fingers at an inner VGND contact but never an input's. Where a net joins exactly two devices with an even number of
fingers, it is outer in both, so the two share a strip, or inner in both, so one short wire joins
their middle contacts. The levels of a stack then alternate and pair up. This is the nfet row of
dom_fam_and4_mk_pdn084, at 22 sites, from left to right over two lines:

.. code-block:: text

   KEEP|CLK|X   Z|X|VGND   SER1|A|X|A|SER1|B|SER2|B|SER1
   SER3|C|SER2|C|SER3|D|FOOT|D|SER3   VGND|CLK|FOOT|CLK|VGND

A net on the outside of a strip is wired over the inner contacts on li1, just above the nfet
contacts, and an inner contact leaves under them on met1, next to the VGND rail. X, SER2 and FOOT
above each take that met1 track towards the strip next to them, so the wires do not cross. The
channel density of a placement counts the most diffusion nets whose spans along the nfet row cover
one point (VGND aside), and it is about two where the strips are in this order. Folded placements
are ranked by the inputs whose gates miss the li1 tracks, then by channel density, then, where a
stack's devices are split, by the contacts of X with a finger on both sides, then as the Euler
placements. X runs to the precharge pfet, the keeper and the inverter's gates, and a contact of X
inside a strip can only leave under the wires over it. Ranked this way, the AO21 cells at PDN 0.84
and 1.30 um draw at 22 sites instead of 27.

Split columns
-------------

The modified keeper's pfet (gate Z) and nfet (gate CLK) meet at KEEP. When both are narrow
(together at most 1.00 um) they may share one column, the nfet below and the pfet above, with a gate
contact each. KEEP is then one boundary in both rows, and the placer puts that boundary at a cell end
or next to an empty slot, where KEEP runs between the rows on li1 past no gate contact. Without this,
every path for KEEP crossed the band of gate contacts and the router could not finish dom_or8_mk_1 in its
first width.

Gate contacts
-------------

Every column has one gate contact in the band between the rows (a split column has two, and two
joined columns share one). The contact keeps licon.14 from nfet diffusion and licon.9 with psdm.5a
(0.235 um) from pfet diffusion, and its gate line keeps poly.4 from every diffusion but its own.
The poly pad takes licon.8a across the gate (0.33 um wide, 0.27 um high), so pads of adjacent
columns need 0.48 um between their centres. A pad may also move 10 nm off its gate, taking licon.8a along the gate
instead; two adjacent pads moved apart then fit side by side at one height. The li1 pad always
covers whole router squares.

Heights are chosen column by column, depth first, so that adjacent pads and lines keep poly.2 and
the li1 pads keep li.3. PDN columns prefer heights above one or two li1 tracks left free over the
nfet contacts, pfet columns prefer the highest height and the rest the lowest. A placement whose
pads cannot be placed is dropped for the next one.

Two neighbouring whole columns of one gate net and length, the two folded fingers of an input or
of the inverter, may share one gate contact. The contact sits over the left column as any other,
its poly pad reaches on as a bar to the right column's gate line, and that line rises to the bar.
The band between the rows then holds one li1 pad fewer and no wire between the two. Only folded
placements have joined contacts, and Routing below gives when they are drawn with them.

Routing
-------

The router works on li1 and met1 at 0.23 um by 0.17 um. An li1 wire is one grid square wide. A met1
wire is 0.29 um by 0.23 um around each node, so it encloses an mcon by 0.06 um along and 0.03 um
across in either direction. A step on li1 costs 1, a step on met1 2 and an mcon 4. Expansion is
Lee's wavefront in A* order with a Manhattan estimate, from every grid node that touches the net's
first group of shapes to any node that touches another group, one group at a time, X first and then
the shortest nets.

A node is blocked where it would come within the spacing rule of another net's shape. Two shapes
of one net must either keep the spacing rule or touch along at least the width rule, which avoids
notches and necks. An mcon keeps ct.2 from the net's own mcons. After a net is routed, a gap between
two of its shapes is accepted only where a third shape of the net covers it, and a result with any
other gap is refused.

The router has 20 rounds for a cell. The first ten rip up and route again in turn, with the net
that failed first and the rest in a seeded new order. The last ten negotiate congestion: other
nets' wires are a cost rather than an obstacle, the cost rises each round where two nets crowd a
node, and history is kept on the nodes that clashed, until no two nets come too close. A net that
finds no path even alone on the drawing fails every round, so the drawing is given up as soon as
one does, before the first round and in the first round of negotiation. A cell that
fails is tried with the next placement and gate contact plan, then with placements whose gaps are
one and two sites wider, up to 144 drawings of Euler placements and 48 of folded ones (below). A
placement wider than 40 sites is never drawn.

The two kinds of placement are drawn in this order:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cell
     - Drawings, in turn
   * - a PDN device split into fingers has an inner stack node (SER1, SER2, ...) on one side
     - folded placements with pad plan 1 and separate gate contacts, then Euler placements
   * - any other
     - Euler placements until they route or have spent two thirds of the budget, then folded
       placements with pad plan 1 and joined gate contacts, then the same without them, both
       taken four at a time from each gap width in turn

No library or family cell that draws from Euler placements takes more than two thirds of the
budget (the costliest, dom_or8_mk_1, takes 25.8 million steps), so each keeps the drawing it had
before there were folded placements. The eight-input OR with its PDN split into fingers and the
conventional keeper, and dom_fam_or8_mk_inv400 with its drive-4 output stage, draw from the folded
placements that follow. Of the fuzz's cells, g28 (291-many_pins-mk) took 31.9 million steps on
Euler placements and now draws from folded ones, at 33 sites instead of 36, and g04
(004-factor-mk), which spent the budget, now draws at 24 sites.

Deriving the PSDM and NPC hints (see below) takes about as long as routing a drawing, and the
router does not read them, so they are derived only for a drawing that has routed. A routed drawing whose hints cannot be made
is dropped for the next one.

The whole search for one cell is bounded by a count, not by time. Every node taken from the A*
queue is one step, and every grid survey for a net counts one step a node, summed over every
drawing and round. Surveys make up nearly all of it (96 % of the steps of a failed sixteen-input
drawing). A survey reads only the shapes within spacing of each grid column, which finds what a
scan of every shape would. The generator stops once 40 million steps (``hd::search_budget``) are
spent, which it can pass by at most the survey under way and the one step that finds the budget
spent. When nothing routes, ``ibkeep gen`` names the spent budget, or else the nets of the last
attempt and the rule that refused the last drawing, together with the number of drawings and
steps. It writes no views, so every spec ends with views or a refusal by name.

The budget is about one and a half times the steps of the costliest cells that draw from Euler
placements (counted at commit eae7aa1 with the changes that followed it, and again with the folded
placements):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cell
     - Steps
   * - dom_or8_mk_1
     - 25.8 million
   * - dom_fam_or3_mk_invp300
     - 22.0 million
   * - dom_fam_or2_mk_inv200
     - 17.3 million
   * - dom_fam_or4_mk_k065
     - 16.2 million
   * - sixteen-input OR (tests/cases/spec/inputs_16.spec)
     - 11.2 million
   * - dom_or8_1
     - 5.5 million

Cells that draw from folded placements take these steps, counting the Euler placements tried
before them:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cell
     - Steps
   * - dom_fam_or8_mk_inv400
     - 30.8 million
   * - eight-input OR, conventional keeper, PDN 0.84 um, foot 1.30 um
     - 27.5 million
   * - dom_fam_ao21_mk_pdn130
     - 2.2 million
   * - dom_fam_and4_mk_pdn084
     - 2.0 million

dom_fam_or8_mk_inv400 has less than a quarter of the budget to spare, so a change that makes its
search cost more can leave it unroutable, and ``make family`` then stops on it. The folded
placements that follow the Euler ones come four at a time from each gap width, because with a
third of the budget left a wider drawing found early is worth more than a narrow one found late.
Taken a whole gap width at a time, dom_fam_or8_mk_inv400 needed 37.1 million steps.

A spec refused at the budget takes 4.5 to 7 s on this 8-core machine (median of five runs, one at
a time), and ``build/venv/bin/python tests/refusal_times.py`` times every refusal of the fuzz and
the family.

Pins get a label on li1 over an hd track point (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j). Where no li1
of the pin's net covers one, a stub is routed to the nearest free track point.

Pin access
----------

A cell is only useful when OpenROAD's detailed router can reach every signal pin. The router drops
an mcon on the pin's li1 and covers it with the met1 pad of the platform's L1M1_PR via (0.29 by
0.23 um, or turned), at a point on the tracks that ORFS makes for sky130hd. We call such a point an
access point when

* it lies on an li1 track point (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j um),
* the pin's li1 covers the 0.17 um mcon square there,
* one of the two pads keeps met1.2 (0.14 um) from every met1 shape of the cell, rails included, and
  0.07 um from the cell's sides, so the met1 of an abutting cell keeps the rule too, and
* its pad keeps met1.2 from the points of the other pins. Pins with the fewest points choose
  first, each taking at most two.

Every signal pin must offer at least two. The met1 x tracks (0.17 + 0.34 i) do not count, because
they are the block's and meet a cell's own grid only every 17 sites. The first cells had no access
point on most inputs, because an X strap on met1 ran right over the gate contacts.

Before any net is routed, each PDN input gets two access points on the bare drawing. Points that
its gate contact's li1 already covers on the two middle rows (y = 1.87 and 1.53 um) come first, then
li1 stubs of at most six grid steps to free track points on those rows, then covered points and
stubs on any row, every point clear of the points that other pins took before. The stubs join the
drawing, and every met1 grid node that would come within met1.2 of the chosen pads is
blocked for every net, the pin's own net included, since its met1 ends up under OBS in the LEF. The
PDN's pads then keep met1 off one band over the inputs, while the met1 over the nfet contacts and
the li1 channels above them stay free for X and FOOT. CLK and Z take their points from their own
wiring. A pin that ends with fewer than two gets its points chosen on the bare drawing too, and the
cell is routed again, at most three more times within the same search budget.

tests/test_openroad_access.py holds the cells to this in OpenROAD itself. Each library and family
cell is placed in a sky130hd row in N and FS orientation between dfxtp_1 flip-flops, with every
signal pin joined to a flip-flop, and the test runs pin access, global routing and detailed routing
(64 iterations, ORFS's default). It fails on any pin with fewer than two access points and on any
violation left.

Check
-----

The checker merges every conducting shape with the shapes it touches on its layer and through
contacts. Device terminals, gate lines and rails name their nets, and so do pin labels. Routed
wires, contacts and fills name none, so a wire the router thought it drew on a net counts for
nothing. It reports an open (a net in two groups), a short (a group with two nets), a coordinate off
the 5 nm grid, a pin without an li1 label on a track point, a pin with fewer than two access points
(above), and a width that is not a whole number of sites. It also checks the implant and NPC rules described below against the outlines that
Magic will write from the devices and the .mag's mask hints.

Writers
-------

The .mag uses Magic's device types (scnmos, scpmoshvt, ndiffc, pdiffc, polycont, locali, viali,
metal1, nwell, pwell) painted in an order where a contact is painted after the layers it joins, and
a timestamp of 0 so rebuilt views equal committed ones. Magic writes implants only around devices,
so the .mag carries mask hints for NSDM, PSDM and HVTP as full-width stripes at hd's heights
(NSDM to y = 1.015 um, PSDM from 1.355 um, HVTP from 1.25 um), and abutted cells merge their
implants as hd cells do. The PSDM and NPC hints are shaped per cell, as the next section describes.

The LEF gives the li1 of each signal pin under its PIN, VPWR and VGND on their met1 rails, VPB on
the nwell and VNB on the pwell as hd does, and every other li1 and met1 shape under OBS, with met1 of
a pin's net under OBS too because pins are li1 only.

PSDM and NPC
------------

Magic derives two layers that the generator never draws. It writes PSDM around pfet diffusion
(grown by psdm.5a, 0.125 um, then closed by growing and shrinking 0.185 um) and adds the .mag's
PSDM hints on top. It writes NPC around every poly contact (grown by licon.15, 0.1 um), bridges
and closes nearby squares, cuts it back from diffusion contacts and adds the NPC hints. Magic's own
rules do not check the result, and the kit's KLayout deck does (psdm.1 and psdm.2 at 0.38 um, npc.1
and npc.2 at 0.27 um, npc.4 and licon.4 at 0.09 um). licon.9 (0.11 um from a poly contact to PSDM)
is checked by neither, so the generator must get all of them right by construction.

PSDM is the stripe over the pfet row, notched up over every poly contact by licon.9, as hd does in
its flip-flops. We treat its bottom edge as a profile across the cell. Each notch sets a floor, and
the PSDM that Magic derives from the pfet diffusion sets a ceiling, because a notch that rises past
it leaves a slot between the two (the first writer merged close notches at the deepest one's level
and left 0.175 um slots this way). Between floor and ceiling, every plateau that is a local high or
low, and every plateau at a cell side, is made at least 0.38 um wide. A narrow finger of PSDM is
lifted to the lower of its neighbours, and a narrow notch is widened to one side or both. A drawing
where neither fits is dropped for the next one.

NPC squares of gate contacts in neighbouring columns are 0.09 um apart in x. At one height Magic
merges them, but at staggered heights their corners stay closer than npc.2. The generator finds
every pair of facing edges under the rule and fills the gap between them with a hint at least
0.27 um across, moved to one side where the centred fill would come within 0.09 um of a diffusion
contact or a gate, and repeats until no gap is left. A drawing whose fills cannot keep clear is
dropped.

``ibkeep check`` rebuilds both outlines on a 5 nm bitmap, from the shapes and the hints in the
JSON, and checks them as the KLayout deck does: pairs of parallel edges facing across the layer or
across a gap, measured corner to corner. It reports psdm.1, psdm.2, npc.1, npc.2, licon.9, licon.4
and npc.4. The licon rules and npc.4 are checked with square keep-out zones, which is stricter
than the deck's Euclidean measure. The NPC model leaves out Magic's bridges between squares and its
cut around diffusion contacts. In a probe of 98 legal specs, the NPC that Magic wrote for 41 of the
88 drawn cells reached outside the modelled outline, mostly by small bridges at staggered corners
that merge with the hints, and in two cells the deck found npc.2 where the check found nothing
(signoff/pending, ibkeep-gen:npc_magic_bridge).

Output folder
-------------

``ibkeep gen`` checks its output folder before it reads the spec. It refuses an empty path, ``.``
and ``..``, a path that names a file or lies under one, a folder holding anything but the five
views of one cell, a folder holding the spec, and a folder or parent it cannot write. A refusal is
one line ``ibkeep: OUTPUT: reason`` with exit status 2, and nothing is changed. The views are
written to a fresh folder beside the target, which replaces the old views only when all are
written. On any failure the old views are put back and every staging folder is removed.
