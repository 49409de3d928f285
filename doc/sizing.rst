Sizing
======

A domino cell is only worth its clock if it beats the static logic it replaces on that logic's
slowest edge. The first OR8, drawn at the least legal sizes, took 244 ps from CLK to Z at tt on our
bench, no faster than the kit's tree of or4_1 and or2_1, so every central cell is now sized by
simulation on its extracted netlist.

The sizing bench
----------------

``python3 -m benches.size CELL`` reads the cell's netlist from ``signoff extract``
(build/extracted/CELL.spice) and gives every device a job from its gate and terminals: PDN, foot,
precharge, keeper pfet and nfet, inverter pfet and nfet. For each size point of
cells/CELL/sizing.toml it scales the fingers of each job so that their total is the point's width,
keeps the wiring capacitance as drawn, and measures the point. A total that needs fewer fingers than
were drawn keeps only as many fingers as the generator would draw (0.65 um an nfet finger, 1.00 um
a pfet finger), because a finger scaled below the least width has no model. Each point is also
handed to ``ibkeep gen`` with the cell's spec, so the report gives the width that the generator
draws for it, or "refused" where it finds no routing within its search budget.

``--drawn`` measures the drawn sizes only, and ``make sizing`` runs it on every library cell.
Those figures feed doc/comparison.rst (``python3 -m benches.comparison``).

Every CLK and input edge is a ramp of 100 ps from 20 to 80 % (167 ps rail to rail), Z drives 5 fF
and the clock period is 3 ns, precharge first. The bench runs every conducting path of the PDN in
turn: the path's inputs rise 0.3 ns after CLK falls, as from a falling-edge flip-flop, and fall
0.3 ns after the next fall of CLK, so each path gets one evaluating cycle and one that does not
evaluate.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Measured as
   * - CLK-Z tt, ss
     - CLK rise to Z rise at 50 %, on the slowest path
   * - pre tt, ss
     - CLK fall to Z fall at 50 %, on the slowest path
   * - E tt
     - the energy of one input cycle (two periods) from VPWR, CLK and the inputs, on the most costly
       path
   * - leak CLK0, CLK1
     - the worst leakage state at each CLK level, as the leak rows take it
   * - hold hot, X end
     - the hold bench at ss and 125 C with 0.3 V on the off inputs of every worst off state: how long
       X stays above the switching point (10 ms is the whole window), and X at the end
   * - Vsw hot
     - the output inverter's switching point at ss and 125 C
   * - win own, win strong
     - the switching point at ss less X when the weakest path alone is on against the keeper held on
       (its gate tied low), by a DC operating point. For the ORs also against the keeper study's
       strongest keeper, a conventional 0.90/0.15 um pfet
   * - sites
     - the width ``ibkeep gen`` draws

A wider output pfet speeds Z's rise but raises the switching point, which eats the modified keeper's
hold margin, so the hold level sits beside the delay. The PDN must pull X at least 0.3 V below the
switching point against the keeper at ss, for every cell against its own keeper and for the OR8 and
OR16 against the strongest keeper too, so that the keeper study measures the keeper and not a PDN
that barely wins. tests/test_sizing.py holds every library cell to that on its drawn netlist.

Targets
-------

The targets were set before the bench existed, from a first measurement of the kit logic at tt with
5 fF and 100 ps edges. dom_or8_mk_1 and dom_or8_1 must reach Z within 140 ps in no more area than the
kit's or4_1, or4_1 and or2_1 (21.27 um2, 17 sites), and dom_or16_mk_2 within 145 ps in no more than
its five or4_1 (37.54 um2, 30 sites). Both lie well inside the trees' rising edges. dom_a21o_mk_1 must
reach Z within 179 ps and dom_and4_mk_1 within 225 ps, the slowest edges of a21o_1 and and4_1 in that
measurement. Our own bench on the kit's extracted layouts (doc/comparison.rst) puts those slowest
edges at 216 and 239 ps, because it drives every input with the same 100 ps ramp from 20 to 80 %
and takes the slowest of every input and side state. The targets stay as they were set.

Chosen sizes
------------

Each cell takes the point that meets its targets in the fewest sites the generator draws, or, where
no drawn point meets them, the fastest point that stays near the kit's area. The figures below are
the bench at the drawn sizes on the drawn netlist (``make sizing``), which differs from the sweep's
estimate by the new wiring.

.. list-table::
   :header-rows: 1
   :widths: 18 9 9 11 12 8 10 23

   * - Cell
     - PDN
     - Foot
     - Precharge
     - Inverter
     - Sites
     - CLK-Z tt
     - Target
   * - dom_or8_mk_1
     - 0.65
     - 1.95
     - 0.42
     - 2.00/0.65
     - 21
     - 144 ps
     - 140 ps, 17 sites (neither met)
   * - dom_or8_1
     - 0.65
     - 1.95
     - 0.42
     - 2.00/0.42
     - 17
     - 137 ps
     - 140 ps, 17 sites
   * - dom_or16_mk_2
     - 0.65
     - 2.60
     - 0.84
     - 2.00/0.65
     - 30
     - 178 ps
     - 145 ps (not met), 30 sites
   * - dom_a21o_mk_1
     - 0.65
     - 1.30
     - 0.42
     - 2.00/0.42
     - 15
     - 159 ps
     - 179 ps
   * - dom_and4_mk_1
     - 0.65
     - 1.30
     - 0.42
     - 2.00/0.42
     - 15
     - 225.2 ps
     - 225 ps (not met by 0.2 ps)

Widths are totals in um, and every keeper stays at 0.42/0.15 um (both devices of the modified
keeper). A keeper pfet of 0.65 um only slowed the ORs in the sweep, by 3 to 15 ps, and the hold rows
pass at the least keeper.

The OR8 with the modified keeper is 21 sites wide at these sizes and 22 with the conventional OR8's
2.00/0.42 um inverter, against 17 for dom_or8_1, because its KEEP column and split keeper leave the
placer fewer compact orders. It misses both of its targets by a little.

dom_or16_mk_2 drives Z up through a 2.00 um pfet, twice the drive-1 cells' first size, and keeps a
0.65 um nfet because Z falls in precharge, off the critical edge. A 2.00/1.30 um inverter did not
draw at these PDN and foot sizes. Its precharge pfet is 0.84 um. At 0.42 um, a schematic run with
estimated wiring put Z's fall 1.0 to 1.2 ns after CLK fell at ss, most of the 1.5 ns half of the
block's clock, because sixteen PDN drains sit on X. At 0.84 um Z falls 488 ps after CLK at ss on the
drawn netlist, for 2 ps more of CLK to Z. It misses its delay target by 33 ps. A 3.00 or 4.00 um inverter pfet
would bring it to 155 to 169 ps in the sweep, but the generator refuses those drawings or draws them
at 31 to 39 sites, and the one 31-site drawing measured 186 ps, its longer X wiring outweighing the
wider pfet.

The series stacks stay at one finger of 0.65 um. Split stacks now draw, but not with a 2.00 um
inverter pfet (ibkeep-gen:split_stacks), and a wider stack holds more charge on its inner nodes,
which makes the late-rising input that leaves the function false (the characteriser's setup_rising
with the function false) more costly.

The stated leakage with CLK stopped high bounds the inverter pfet of the new cells. With a 3.00 um
pfet, dom_or16_mk_2 (3.00/0.84 um) reached Z in 162 ps at 30 sites and dom_and4_mk_1 (foot 1.95 um)
in 222 ps at 19 sites on their drawn netlists, but their CLK-high leakage at tt rose from 18.7 to
28.0 nW and from 10.8 to 16.3 nW. By the present cells' ratio of ss to tt (4.0 and 3.1) that is past
the stated 90 and 40 nW at ss, so both keep a 2.00 um pfet. Those two drawings were measured once
and not characterised.

The wider inverter pfet costs leakage with CLK stopped high in the modified-keeper cells, because X
rests near VDD less the keeper nfet's threshold and leaves that pfet partly on: dom_or8_mk_1 now
leaks 51.0 nW at ss with CLK high against 16.5 nW at the first sizes, past its stated 25 nW. Its
sleep state is CLK low (0.087 nW), which the wider devices hardly change.

Every target that is not met, and the leakage row, stays on signoff/pending with its figure.
