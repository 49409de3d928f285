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
runs every transient of its job with ``alterparam`` and ``reset``. Jobs are the main part of a
cell at a corner (arcs, leakage, energy, capacitance, pulse widths, and the hold and noise
benches of *Benches* for the datasheet) and one job for each input
(constraints and its input-to-Z arc), so the inputs of a wide cell spread over the workers.
Transients run with a 10 ps maximum step. Each edge is a straight ramp whose 20 to 80 % time is
the table's slew, which is the driver that signoff's arcs check assumes.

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
       VDD through the evaluation
   * - ``setup_rising``, ``rise_constraint``
     - the latest a rising input may arrive before CLK rises and slow CLK to Z by 10 % at most
   * - ``hold_rising``, ``fall_constraint``
     - the least time after CLK rises an input must stay high for Z to end within 10 % of VDD
   * - ``hold_falling``, ``rise_constraint``
     - the least time after CLK falls before an input may rise, with Z kept within 10 % of
       ground and X ending above the inverter's switching point
   * - ``min_pulse_width_high``, ``min_pulse_width_low``
     - the shortest CLK high time in which Z reaches 90 % of VDD, and the shortest low time after
       which an evaluation with every input low leaves Z low
   * - ``leakage_power``
     - the supply's power at the operating point of each state with CLK low and high: every input
       low, each path alone, every input high
   * - ``internal_power``
     - energy from VPWR beyond leakage, less the load's C VDD\ :sup:`2` when Z rises, per CLK
       edge and per input edge

Constraints are found on a 2 by 2 grid of CLK and data slews (0.01 and 0.5 ns). Each search
widens from the value at the previous grid point until the outcome changes, then bisects in at
most 8 steps, first to 8 ps and then to 1 ps or 1 % of the value. The value given is the passing
end of the last bracket. A search that finds no bracket, or does not narrow in its steps, fails
the run. The pulse widths are searched the same way, down from one CLK phase.

The inputs of an input's energy start high, fall and rise again, so its PDN device finds the
foot node already charged. The charge that the first input to rise after an evaluation puts on
the foot node is part of the precharge energy of Z.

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
on dom_or8_mk_1 at tt: each constraint and pulse width holds at its value and breaks with 30 %
less margin, and the leakage of the CLK-high state with every input low agrees with a separate
DC run. The same file compares the precharge arc and the switching energy with a separate
transient, the energy at the heaviest load with C VDD\ :sup:`2`, and the input capacitance with
the gate area, and shows that an operating point solved without the precharge start is caught.
Each of these has its row in signoff/pending.
