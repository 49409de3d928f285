The generator
=============

``ibkeep gen cells/NAME/NAME.spec -o build/cells/NAME`` turns a cell spec into a transistor
netlist, places the devices in columns on the hd site grid, draws them, routes the cell on li1 and
met1, checks its connectivity and writes NAME.cdl, NAME.mag, NAME.lef, NAME.json and the check
report NAME.check. ``ibkeep check build/cells/NAME`` repeats the check on the written JSON and
exits non-zero on any finding, and ``ibkeep spec FILE`` reads a spec and prints its devices without
drawing anything. All three refuse a bad spec with ``FILE:LINE: reason`` and exit 2, and ``gen``
writes its views to a fresh folder that replaces the old one only when every view is written.

This page describes the generator as built. It follows the plan's stages, and the sections below
say where the drawing differs from the plan and why.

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
takes the fewest trails). Up to 400 seeded trail orders are tried. Each pfet trail is then placed
where its gates sit over nfet gates of the same net, over empty nfet slots, or over an nfet of the
modified keeper's pair (see below). Candidates are ranked by width, then by a wire length estimate
(the span of every signal net's terminals), then by the number of shared gate columns. A net with
diffusion in both rows (X, Z, K) costs half a site of rank unless its two terminals share a
boundary, and costs nothing where that boundary is a cell end.

Split columns
-------------

The modified keeper's pfet (gate Z) and nfet (gate CLK) meet at K. When both are narrow (together
at most 1.00 um) they may share one column, the nfet below and the pfet above, with a gate contact
each. K is then one boundary in both rows, and the placer puts that boundary at a cell end or next
to an empty slot, where K runs between the rows on li1 past no gate contact. Without this, every
path for K crossed the band of gate contacts and the router could not finish dom_or8_mk_1 in its
first width.

Gate contacts
-------------

Every column has one gate contact in the band between the rows (a split column has two). The
contact keeps licon.14 from nfet diffusion and licon.9 with psdm.5a (0.235 um) from pfet
diffusion, and its gate line keeps poly.4 from every diffusion but its own. The poly pad takes
licon.8a across the gate (0.33 um wide, 0.27 um high), so pads of adjacent columns need 0.48 um
between their centres. A pad may also move 10 nm off its gate, taking licon.8a along the gate
instead; two adjacent pads moved apart then fit side by side at one height. The li1 pad always
covers whole router squares.

Heights are chosen column by column, depth first, so that adjacent pads and lines keep poly.2 and
the li1 pads keep li.3. PDN columns prefer heights above one or two li1 tracks left free over the
nfet contacts, pfet columns prefer the highest height and the rest the lowest. A placement whose
pads cannot be placed is dropped for the next one.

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
node, and history is kept on the nodes that clashed, until no two nets come too close. A cell that
fails is tried with the next placement and gate contact plan, then with placements whose gaps are
one and two sites wider. When nothing routes, ``ibkeep gen`` names the nets of the last attempt and
writes no views.

Pins get a label on li1 over an hd track point (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j). Where no li1
of the pin's net covers one, a stub is routed to the nearest free track point.

Check
-----

The checker merges every conducting shape with the shapes it touches on its layer and through
contacts. Device terminals, gate lines and rails name their nets, and so do pin labels. Routed
wires, contacts and fills name none, so a wire the router thought it drew on a net counts for
nothing. It reports an open (a net in two groups), a short (a group with two nets), a coordinate off
the 5 nm grid, a pin without an li1 label on a track point, and a width that is not a whole number
of sites. It also checks licon.9 (0.11 um from a poly contact to PSDM) against the PSDM stripes
written to the .mag, because Magic's rules check a poly contact only against pfet diffusion and the
kit's KLayout deck does not code licon.9, so the sign-off DRC cannot see this rule.

Writers
-------

The .mag uses Magic's device types (scnmos, scpmoshvt, ndiffc, pdiffc, polycont, locali, viali,
metal1, nwell, pwell) painted in an order where a contact is painted after the layers it joins, and
a timestamp of 0 so rebuilt views equal committed ones. Magic writes implants only around devices,
so the .mag carries mask hints for NSDM, PSDM and HVTP as full-width stripes at hd's heights
(NSDM to y = 1.015 um, PSDM from 1.355 um, HVTP from 1.25 um), and abutted cells merge their
implants as hd cells do. Gate contacts of the PDN sit well inside that PSDM height, so the PSDM
stripe is notched up over every poly contact to keep licon.9, as hd does in its flip-flops. A notch
and the PSDM left between two notches are at least 0.38 um wide (psdm.1, psdm.2), closer notches
merge, and a notch within 0.38 um of a cell side runs out to it. Poly contacts keep 0.235 um from
pfet diffusion, so a notch never uncovers psdm.5a.

The LEF gives the li1 of each signal pin under its PIN, VPWR and VGND on their met1 rails, VPB on
the nwell and VNB on the pwell as hd does, and every other li1 and met1 shape under OBS, with met1 of
a pin's net under OBS too because pins are li1 only.
