Characterisation
================

``python3 -m char CELL ...`` simulates the extracted netlist that ``signoff extract
signoff/ibkeep.toml CELL`` writes to build/extracted/, with the models in
libs.tech/combined and the same ngspice start-up file that signoff gives its own runs
(``ngbehavior=hsa``, ``ng_nomodcheck``, one thread). Every corner of the locked limits file is
characterised. ``make`` runs extraction and characterisation after generation, and writes the
views below. ``make update`` copies the Liberty, the Verilog and the datasheets over the
committed ones.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Built view
     - Contains
   * - build/lib/ibkeep__CORNER.lib
     - every cell at one corner, in the kit's hd units and thresholds
   * - build/verilog/NAME.v
     - the functional model, with delays and checks from the typical Liberty (kept apart from
       build/cells/NAME/, which ``ibkeep gen`` owns)
   * - build/doc/cells/NAME.rst
     - the datasheet
   * - build/char/NAME/CORNER.json
     - every measured figure, from which the three views above are written

The testbench is one deck a cell and corner. An ideal PWL source drives CLK and each input, Z
carries a capacitor, VPWR and VPB share one supply and VGND and VNB sit on ground. A worker
starts ngspice in pipe mode in its own run folder, loads the deck (and the models) once, and
runs every transient of its jobs in that session. Between runs the PWL sources and the load are
changed in place with ``alter``, and only a change of the nodeset or of the switch on X takes
``alterparam`` and ``reset``, because a reset costs about a third of a short transient. The deck
copies the ``.lib`` section of the corner from the kit's sky130.lib.spice as the ``.param`` and
``.include`` lines it holds, which loads the same files in 0.3 s where ``.lib`` takes about 7 s.
Transients run with a 10 ps maximum step. An arc whose Z transition comes out under 40 ps is run
again at a 2 ps step, because at 10 ps a 20 ps transition came out 2.1 ps long (dom_or8_1 at ff and
0.5 fF, which signoff's arcs check failed) and a 34 ps one 0.9 ps long, while delays moved by
0.3 ps and a 2 ps step came within 0.1 ps of a 1 ps one. Each edge is a straight
ramp whose 20 to 80 % time is the table's slew, which is the driver that signoff's arcs check
assumes.

Every run folder holds the deck (deck.sp), what ngspice printed (session.log) and replay.sp, the
deck with every run in a ``.control`` block, each run written as its whole parameter set and a
reset so that it needs no earlier run. From the folder,
``SPICE_USERINIT_DIR=init ngspice -b replay.sp`` runs them all again, and a copy with one run
left in the block gives that figure alone.

The deck, the ngspice pipe, the cell reader, the wave reader and the stimulus live in ``sim/``,
below both ``char/`` and ``benches/``, and neither of those imports the other. ``make`` runs
``python3 -m benches.report`` first, which measures the switching point, the leakage of every
state, the keeper's rest, hold and noise of each cell at each corner into
build/benches/NAME/CORNER.json. The characteriser reads those figures for the Liberty leakage and
the datasheet and copies them into its own results.

Jobs and input classes
----------------------

Two inputs are equivalent when a symmetry of the PDN graph that keeps X and the foot fixed maps
one onto the other (``char/classes.py``). Parallel devices with the same gate and nets are merged
first, and a symmetry must keep each device's width, length and fingers. Pin names play no part.
Every input of an OR is then one class, the two positions of a series stack never are, so
dom_a21o_mk_1 has three classes and dom_and4_mk_1 four, and an OA22 pairs A1 with A2 and B1 with
B2.

A cell at a corner is split into jobs that the workers take in turn:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Job
     - Runs
   * - low
     - ``min_pulse_width_low``, which every class job of the cell and corner waits for
   * - main
     - the CLK arcs, ``min_pulse_width_high``, foot energy and CLK's capacitance and energy
   * - class
     - for the first input of a class: the full constraint search, the 7 by 7 input-to-Z tables
       and the input's capacitance and energy
   * - member
     - for every other input of the class, after the class job: a short search of each
       constraint from the representative's brackets, the input-to-Z delay and transition at the
       middle point and at the middle slew with the least load, and the capacitance and energy at
       the fastest slew

A free worker takes a waiting low job first, then class and member jobs, then main jobs, because
a cell's constraints wait for its low width and a member for its representative.

A member takes its class's input-to-Z tables when its delay and transition at each of those
points are within 1 ps or 2 % of them, and its class's capacitance and energy when they agree within 5 % at the fastest
slew. Otherwise it is measured in full. Its constraints are always its own.

``make char-cost`` prints the runs and ngspice seconds of the last characterisation by kind of
work (main job, input energies, input arcs, constraint searches, class checks, benches and model
loads) and a projection for the library's nine cells, from the measured cost of a cell's main
job and benches, of an input's energies, of a class and of a class member. For the five central cells at three
corners it gave 820 s of ngspice work and a projection of 22.7 CPU minutes for the nine cells, against
the plan's 36, in the two-core CI run of commit f517e96 (the README's budget table).

Timing model
------------

A cell is modelled as clocked. Z is ``CLK & (function)``, and the inputs must be set up before
CLK rises.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Liberty group
     - Measured as
   * - Z, ``rising_edge`` on CLK
     - CLK rise to Z rise (evaluation), 7 by 7 over CLK slew and load, in the slowest state with
       one path on (the ``when`` of the arc)
   * - Z, ``falling_edge`` on CLK
     - CLK fall to Z fall (precharge), in the slowest of those states and the state with every
       input high, and again in the fastest of them where that is another state, because a hold
       check at a flip-flop that captures Z takes the least delay
   * - Z, ``combinational`` from each input
     - input rise to Z rise while CLK is high, with the rest of the input's path on, CLK having
       risen 0.3 ns earlier
   * - ``setup_rising``, ``fall_constraint``
     - the latest a falling input may change before CLK rises with Z staying below 10 % of
       VDD from CLK's rise, in a clocked cell: an evaluation that discharged the stack and foot
       nodes under the input, then a precharge of ``min_pulse_width_low``. The worse of two
       histories is taken. In one the input's whole path is high through that evaluation and
       the precharge. In the other the input is low in the evaluation, rises 0.3 ns into the
       precharge (later where CLK's fall and its own ramp need more) and falls again, with the
       precharge made long enough for that pulse where it is not
   * - ``setup_rising``, ``rise_constraint``
     - the latest a rising input may arrive before CLK rises and slow CLK to Z by 10 % at most,
       and, for an input of a series stack, the latest it may rise in each off state that keeps it
       high, after an evaluation that discharged the stack nodes, with Z kept within 10 % of ground
       and X above the switching point
   * - ``hold_rising``, ``fall_constraint``
     - the least time after CLK rises an input must stay high so that CLK to Z grows by 10 % at
       most, like the rising setup
   * - ``hold_falling``, ``rise_constraint``
     - the least time after CLK falls before an input may rise, with Z kept within 10 % of
       ground and X ending above the inverter's switching point
   * - ``min_pulse_width_high``
     - the shortest CLK high time in which Z crosses 90 % of VDD before CLK falls, in the slowest
       state, since a falling-edge flip-flop captures Z there
   * - ``min_pulse_width_low``
     - 1.5 times the shortest low time after an evaluation with every input high after which an
       evaluation in any off state leaves Z low and X above the switching point, checked again
       after each path through a class representative, and no less than the full swing of the
       0.5 ns CLK edge of the constraint tables (834 ps)
   * - ``leakage_power``
     - the supply's power at the operating point of each state with CLK low and high: every input
       low, each path alone, every input high
   * - ``internal_power``
     - energy from VPWR beyond leakage, less the load's C VDD\ :sup:`2` when Z rises, per CLK
       edge and per input edge, with the foot energy added to CLK's ``fall_power``

Constraints are found on a 2 by 2 grid of CLK and data slews (0.01 and 0.5 ns). Each is the
least value whose run passes, and every kind passes more easily as its value grows. A run gives a
figure that is at most zero when it passes: the height of Z's glitch past 10 % of VDD, CLK to Z
past 110 % of the reference with the input held, or, for ``hold_falling``, the glitch or how far
X ends below the switching point. A run whose Z never gets far enough to measure fails without a
figure. The search (``char/search.py``) steps out from a guess until the outcome changes, then
narrows the bracket by false position (Illinois) on the figures, or by bisection where one end
has none, and places each trial a little to the passing side of the predicted root, so a smooth
figure closes the bracket in one or two runs once the root is found. The value given is the
passing end of a bracket no wider than 2 ps or 20 % of the value, whichever is smaller (0.1 ps
near zero), so it is never optimistic and still fails 30 % short of itself. A search that finds
no bracket in its range, does not narrow, or is not done after 24 runs fails the
characterisation.

The representative's first grid point starts from zero, the next two from it, and the last from
the sum of its neighbours' changes. A member starts each grid point with the representative's
bracket, shifted by the member's own offset at the previous point, and most take two runs there.
The pulse widths are searched the same way, down from one CLK phase, with the fastest CLK edge
(0.01 ns) and the middle load (9 fF). The high width grows with the load on Z, but the path from
CLK's rise through Z to a falling-edge flip-flop is timed by STA with the CLK-to-Z arc at the real
load, so the Liberty's single width is the cell's own bound at that load. The low width takes
each off state (for an OR every input low, for a series stack each pattern with one input of
the stack low) as the next evaluation, because a stack whose nodes are not recharged shares
charge with X. After every input high, dom_fam_ao31_mk needs 609 ps at ss before an evaluation
with A1 and A2 high and 565 ps before one with every input low (a probe on the tree of this
change).

At the shortest low time itself Z has only just fallen to 10 % of VDD as CLK rises, so a falling
setup searched after it asks the input to leave as CLK falls. The Liberty therefore gives 1.5
times that time, and the falling setups are searched after exactly the width it gives. A CLK
pulse must also be wide enough for both ramps of the slowest constraint edge, which sets the
width at tt and ff. With 0.5 ns CLK edges, a pulse of that width reaches ground only briefly. The
falling setups of the two OR8 cells at tt and of dom_a21o_mk_1 and dom_and4_mk_1 at ss then become
positive, because the input must leave early in the precharge for X to recover.

The inputs of an input's energy start high, fall and rise again, so its PDN device finds the
foot node already charged. After an evaluation that leaves Z low, though, the foot node is
discharged, and the first input to rise in the precharge charges it from X through its PDN
device, which neither Z's precharge energy nor the input's own energy holds. The characteriser
measures that foot energy as the supply's energy while every input rises in precharge after such
an evaluation, less the same rise with the foot and stack nodes already charged, and adds it to
every entry of CLK's ``fall_power``. It is 4.2 to 7.2 fJ for the two OR8 cells.

The rest state with CLK high
----------------------------

The keeper and the output inverter form a latch, so an operating point solved from zero can
land in the evaluated state (X low, Z high) with the PDN off. A leakage state is reached the way a
circuit reaches it: a transient precharges X with the inputs at their levels and then, for the
CLK-high states, raises CLK. The operating point is then solved with ``.nodeset`` X and Z at the
values that transient ended with, clamped to the rails. Where CLK is high and the PDN is off the
transient runs for 10 ms, so that X has settled at its rest (*Benches*, Leakage). The characteriser
then fails the run unless X rests above the switching point of the cell's own output inverter
in every state where CLK is low or the PDN is off, and below it where CLK is high and the PDN
conducts. With the modified keeper X rests near VDD minus the keeper nfet's threshold, so the
output inverter's pfet is partly on, and that leakage is in the figure. The switching point is
found by a DC sweep of X through a switch that is open (1e15 ohm) in every other run.

The sleep state of a cell is the CLK level whose worst listed leakage state is lower. The
Liberty file states it in a comment in each cell group, and the datasheet gives it with both
worst values.

Verilog
-------

The model drives Z with ``assign #(0, PRECHARGE) Z = CLK & (function)``, where PRECHARGE is the
typical precharge delay at the middle of its table. A falling-edge flip-flop that samples Z in
a zero-delay simulation then still sees the evaluated value. The specify block gives the CLK
arcs and each input's arc at the middle of their tables, ``$setuphold`` for a falling input
(setup before CLK rises, hold after it), ``$setup`` for a rising input and ``$hold`` against the
falling edge of CLK, each the largest value of its 2 by 2 table.

What signoff does not simulate
------------------------------

signoff's arcs check re-simulates the delay and slew tables, capacitance, energy and leakage. It
notes that no input sequence allowed under ``precharge = "!CLK"`` shows the setup and hold
entries, that it does not simulate ``min_pulse_width``, and that it skips the leakage of states
its own operating point loses. tests/test_char_checks.py stands in for these, at one point each
on dom_or8_mk_1 at tt and on A5 of dom_or8_1 at tt, a class member: each constraint and pulse
width holds at its value and breaks with 30 % less margin, and the leakage of the CLK-high state
with every input low agrees with a separate DC run. A deck of its own clocks seven pins of four
cells at the block's period, in both histories of the falling setup with a 1.5 ns precharge, and
Z stays below 10 % of VDD at each published falling setup. The same file compares the precharge arc and
the switching energy with a separate transient, the energy at the heaviest load with
C VDD\ :sup:`2`, and the input capacitance with the gate area, and shows that an operating point
solved without the precharge start is caught. Each of these has its row in signoff/pending.

signoff compares CLK's rise plus fall energy with a run that toggles CLK alone, with the inputs
held, in which the foot node never charges. It finds 0.13 to 0.31 fJ where the Liberty, with the
foot energy, gives 4.3 to 7.4 fJ (signoff's arcs check in the two-core CI run of commit 2dbd2f7),
so those six items fail by design and stand on signoff/pending as ``tool:`` rows.
tests/test_char_checks.py stands in: the foot energy of dom_or8_mk_1 at tt agrees with a separate
transient's supply integral, and CLK's ``fall_power`` less the foot energy is the energy of CLK's
fall alone.
