Benches
=======

The hold, noise and leakage figures of a cell are judged by signoff's spec check, on the netlist
that signoff extracts from the layout, at every locked corner. signoff runs our benches as
commands (``python3 -m benches BENCH CELL``), each in its own run folder with signoff's header
(models, corner, temperature and vdd) and the cell's netlist. A bench builds the same deck as the
characteriser, runs it in one ngspice process and prints its figures as ``name = value``. Any
ngspice error, a missing or garbled wave file, a transient that ends short or an unset
``SIGNOFF_`` variable makes it exit non-zero with nothing printed, which signoff counts as a
failed run.

The characteriser runs the same code at its three corners, and the datasheet gives those figures
beside the stated values of the rows.

Switching point
---------------

Every bench first measures the switching point of the cell's own output inverter, in the cell:
with CLK low and the inputs at 0 V, X is swept from 0 to VDD through a 1-ohm switch and the
point where Z equals X is interpolated. It is never taken as VDD/2. For the OR8 cells it is
0.820 V at tt, 0.769 V at ss and 0.861 V at ff (0.781 V at ss and 125 C).

Hold
----

The hold bench precharges X for 2 ns, raises CLK with a 0.1 ns slew and holds it high for a
10 ms window. The PDN is in its worst off state and every off input sits at the noise level that
the row gives (``at = {noise = 0.3}``, read by the bench as ``SIGNOFF_NOISE``, and a run
without it fails). The worst off
state is any state with the PDN off that keeps as many inputs high as it can: every input low
for an OR, each pattern with all inputs but one high for a series stack, and one input of the
pair for an AO21. The bench runs each of them and reports the shortest hold, and the lowest X
at the end of the window on a tie.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``hold_ms``
     - time from CLK rise to X falling through the switching point, or the whole window
   * - ``switching_v``
     - the switching point used
   * - ``x_end_v``
     - X at the end of the window
   * - ``x_end_quiet_v``
     - X at the end of a second window with every input at 0 V
   * - ``noise_v``
     - the noise level used

Nothing switches in the window, so the transient leaves the step to ngspice (10 us at most), and
a run takes about 0.5 s. With 0.3 V on the inputs the keeper holds X for the whole window in
both OR8 cells at every corner. An unkept X falls within tens of microseconds (see the fault
below), so the row separates a working keeper from a dead one. At 0 V the PDN leaks so little
that an unkept X still stood at 0.33 V after 10 ms at tt in the fault's run, which is why the
rows use the noise level.

Unity noise gain
----------------

The noise bench holds CLK high and sweeps one DC level from 0 to VDD in 1 mV steps on the inputs.
The sweep starts from the kept state (the operating point is seeded with X at VDD, and the bench
fails if the first point is not above the switching point with Z low) and each point starts
from the last, so the keeper holds X until the PDN wins. The figure ``ung_v`` is the first level
at which Z rises to meet the input level. Besides the pattern with the level on every input, the
bench runs each off state that has inputs high, with those at VDD and the level on the rest, and
reports the lowest. This is the DC figure, so it is the lowest that any evaluation time can give.

Leakage
-------

The leak bench measures every input low, each conducting path alone, every input high and each
off state that these leave out (for a series stack, all inputs but one high), at both CLK levels.
The characteriser's Liberty leakage comes from the same states and the same code. A 3 ns transient precharges X with
the inputs at their levels and, for the CLK-high states, raises CLK. The operating point is then
solved from where that transient left X and Z, clamped to the rails. The clamp matters: CLK
couples X to 1.83 V at ss as it rises, and Newton started there landed dom_or8_mk_1 in the
evaluated state (X at 0.74 V). Every state must rest on its own side of the switching point or
the bench fails. The figures ``low_nw`` and ``high_nw`` are the worst state at each CLK level,
as VPWR current times VDD.

Stated values
-------------

The rows are in signoff/ibkeep.toml, and the datasheets quote them from there. Each holds at
every locked corner, and the second hold row adds ss at 125 C.

.. list-table::
   :header-rows: 1

   * - Row
     - dom_or8_mk_1
     - dom_or8_1
     - Worst measured, dom_or8_mk_1 / dom_or8_1
   * - ``hold_NAME_ms``, 0.3 V noise
     - at least 10 ms
     - at least 10 ms
     - 10 / 10 ms (X ends at 1.024 / 1.600 V at ss)
   * - ``hold_NAME_hot_ms``, ss at 125 C
     - at least 10 ms
     - at least 10 ms
     - 10 / 10 ms (X ends at 1.018 / 1.600 V)
   * - ``ung_NAME_v``
     - at least 0.35 V
     - at least 0.75 V
     - 0.413 / 0.868 V, both at ss
   * - ``leak_NAME_low_nw``
     - at most 0.15 nW
     - at most 0.15 nW
     - 0.080 / 0.073 nW, both at ff
   * - ``leak_NAME_high_nw``
     - at most 25 nW
     - at most 0.1 nW
     - 16.5 nW at ss / 0.044 nW at ff

The measured figures are those of ``signoff sim signoff/ibkeep.toml`` with the six benches on the
tree of this change, and the datasheets give each corner. The noise margin of the modified keeper
is about half that of the conventional one, because its series nfet leaves X a threshold below
VDD, so less input noise is needed to pull X to the switching point. Its CLK-high leakage is
about 500 times higher, nearly all of it in the output inverter, whose pfet is partly on with X
at 1.16 V (ss).

Keeper faults
-------------

The fault keeper_shrunk (tests/faults/keeper_shrunk.patch) gates the modified keeper's pfet by
CLK instead of Z in the generator's netlist stage, so the CDL and the layout agree. The pfet is
then off while CLK is high and the series nfet is off while CLK is low, so the keeper never
conducts. The plan put the gate on VPWR, but the router draws no gate contact to a rail, and CLK
stops the keeper just the same. The fault's build regenerates the cells and signoff's faults
check runs row hold_dom_or8_mk_1_ms on the re-extracted cell: X fell through the switching
point 15 us (tt), 8 us (ss) and 80 us (ff) after CLK rose.

No legal shrink of the keeper pfet fails the hold row. The series nfet sets the keeper's current,
and X ended the window at the same level to 1 mV with the pfet at 0.42/0.15, 0.42/0.65 and
0.42/4.00 um (the longest that the legal table allows). With both keeper devices at 0.42/4.00 um
X still ended at 1.041 V at ss and 1.025 V at ss and 125 C, against switching points of 0.769 and
0.781 V. These come from variants drawn by ``ibkeep gen``, passed through signoff's drc, lvs and
pex, and run with ``signoff sim``. The case stays on the pending list as a listed miss.

Checks against second simulations
---------------------------------

tests/test_bench_checks.py compares the bench figures of dom_or8_mk_1 at tt with other
simulations:

- the switching point in the cell against a DC sweep of the output inverter on its own (its
  devices copied from the extracted netlist into a deck of their own), within 3 mV;
- the resting X from the operating point against X at the end of the 10 ms window with the
  inputs at 0 V, within 5 mV;
- the inverter's leakage at rest against the cell's leakage in that state (between 80 and 100 %
  of it) and against the inverter on its own (within 1 %);
- the unity noise gain against two operating points, 3 % below it (Z under the level) and 3 %
  above it (Z over the level);
- the hold time of a copy of the netlist with the keeper pfet gated by CLK against C_X times the
  integral of dV over the leakage, from the level just after CLK rises down to the switching
  point. C_X comes from the charge that a 1 ns ramp of X over that range draws, and the leakage
  from operating points at five levels. The bench gave 17.1 us and the calculation 14.5 us, with
  C_X of 6.9 fF and a leakage of 0.35 to 0.98 nA, and the test allows a ratio of 0.75 to 1.33.

tests/test_benches.py covers the state lists, each worst pick with unequal values in both orders,
the row reader and the command itself against a stand-in ngspice that answers with a missing,
garbled or short wave file or a time step too small.
