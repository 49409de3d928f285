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

``python3 -m benches.report CELL ...`` runs the same code at the three locked corners with the
kit's models, before the characteriser, and writes build/benches/NAME/CORNER.json. The datasheet
gives those figures beside the stated values of the rows.

Switching point
---------------

Every bench first measures the switching point of the cell's own output inverter, in the cell:
with CLK low and the inputs at 0 V, X is swept from 0 to VDD through a 1-ohm switch and the
point where Z equals X is interpolated. It is never taken as VDD/2. In the benches report of the
clean-clone CI run of commit 5203fd2 it is 0.829 V at tt, 0.761 V at ss and 0.877 V at ff for
dom_or8_mk_1, and 0.851, 0.796 and 0.899 V for dom_or8_1, whose inverter nfet is narrower
(0.42 against 0.65 um).

Hold
----

The hold bench precharges X for 2 ns, raises CLK with a 0.1 ns slew and holds it high for a
10 ms window. The PDN is in its worst off state and every off input sits at the noise level that
the row gives (``at = {noise = 0.3}``, read by the bench as ``SIGNOFF_NOISE``, and a run
without it fails). The worst off state is any state with the PDN off that keeps as many inputs
high as it can: every input low for an OR, each pattern with all inputs but one high for a
series stack, and one input of the pair for an AO21. The bench runs each of them and reports the
shortest hold, and the lowest X at the end of the window on a tie.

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

Nothing switches in the window, so the transient leaves the step to ngspice (10 us at most), and a
run takes about 0.5 s. With 0.3 V on the inputs the keeper holds X for the whole window in both OR8
cells at every corner. An unkept X falls within tens of microseconds (see the fault below), so the
row separates a working keeper from a dead one. With every input at 0 V the unkept X of the fault's
run at the first sizes of dom_or8_mk_1, before the resize, still fell to 0.33 V (tt), 0.10 V (ss)
and 0.38 V (ff) by the end of the window, below the switching point, so on the extracted cell a
test at 0 V would have caught this fault as well, unlike the schematic runs of the plan. The rows
keep the noise level, so that the stated hold time holds against input noise too.

Unity noise gain
----------------

The noise bench precharges X for 2 ns, raises CLK and holds it high, and from 10 ns ramps one
level from 0 to VDD over 100 us on the inputs, which is slow enough to be DC: a ramp of 10 us or
1 ms moved the result by under 0.5 mV. The bench fails unless X is above the switching point with
Z low when the ramp starts, so the keeper holds X until the PDN wins. The figure ``ung_v`` is the
first level at which Z rises to meet it. Besides the pattern with the
level on every input, the bench runs each off state that has inputs high, with those at VDD and
the level on the rest, and reports the lowest.

A first version swept the level with ngspice's DC sweep. Where Newton failed to converge from the
last point, ngspice solved the point afresh and landed in the evaluated state, which the kept X
would not reach until a higher level. At dom_or8_mk_1's first sizes, before the resize, that gave
0.413 V at ss against 0.582 V from the ramp. For the family spec dom_fam_ao22_mk at ss it jumped to
the evaluated state at 80 mV and back at 120 mV, giving 0.043 V, and dom_fam_ao31_mk gave the same
0.043 V. A transient cannot jump, which is why the bench ramps. It starts from a precharge rather
than an operating point, because an operating point seeded with X at VDD landed in the evaluated
state for dom_fam_ao31_mk with A1 and A2 high at tt and ff.

Leakage
-------

The leak bench measures every input low, each conducting path alone, every input high and each
off state that these leave out (for a series stack, all inputs but one high), at both CLK levels.
The Liberty leakage is the report's, so it comes from the same states and the same code. Each state is
reached through a precharge phase: a transient precharges X with the inputs at their levels and,
for the CLK-high states, raises CLK. The leakage is then an operating point solved from where the
transient left X and Z, clamped to the rails.

With CLK high and the PDN off, X is held only by the keeper against the leakage, and the keeper
and the output inverter form a latch. An operating point started with X near VDD landed in the
evaluated state for dom_fam_ao31_mk with A1 and A2 high, at tt and ff. For these states the
transient therefore runs for the hold bench's whole 10 ms window, X must move by under 2 mV over
its last tenth, and the operating point started there must agree with it within 2 mV. The
transient's own supply current is not used, because at its large final steps it was off by up
to 39 times, and once negative. Every state must rest on its own side of the switching point or
the bench fails. The figures ``low_nw`` and ``high_nw`` are the worst state at each CLK level, as
VPWR current times VDD.

Stated values
-------------

The rows are in signoff/ibkeep.toml, and the datasheets quote them from there. Each applies at
every locked corner, and the second hold row adds ss at 125 C.

.. list-table::
   :header-rows: 1

   * - Row
     - dom_or8_mk_1
     - dom_or8_1
     - Measured, dom_or8_mk_1 / dom_or8_1
   * - ``hold_NAME_ms``, 0.3 V noise
     - at least 10 ms
     - at least 10 ms
     - 10 / 10 ms at every corner (X ends lowest at ss, at 0.950 / 1.600 V)
   * - ``hold_NAME_hot_ms``, ss at 125 C
     - at least 10 ms
     - at least 10 ms
     - 10 / 10 ms in signoff's report, as the datasheets give no figure at 125 C
   * - ``ung_NAME_v``
     - at least 0.5 V
     - at least 0.75 V
     - 0.521 / 0.756 V, both at ss
   * - ``leak_NAME_low_nw``
     - at most 0.15 nW
     - at most 0.15 nW
     - 0.0968 / 0.0892 nW, both at ff
   * - ``leak_NAME_high_nw``
     - at most 25 nW
     - at most 0.1 nW
     - 51.0 nW at ss, not met / 0.0714 nW at ss

The measured figures are the worst corner of each datasheet as the clean-clone CI run of commit
5203fd2 wrote it, which is the committed one, and the same run's ``signoff run`` gave the same
worst values. The datasheets give each corner. The noise margin of the modified keeper is about
0.69 of the conventional one's at ss (0.521 against 0.756 V), because its series nfet leaves X a
threshold below VDD and keeps it only weakly, so less input noise pulls X to the switching point.
Its CLK-high leakage is 190 to 710 times higher, by corner, nearly all of it in the output
inverter, whose pfet is partly on with X resting at 1.135 V (ss).

Keeper faults
-------------

The fault keeper_shrunk (tests/faults/keeper_shrunk.patch) gates the modified keeper's series
nfet by Z instead of CLK in the generator's netlist stage, so the CDL and the layout agree. The nfet
is then off while Z is low and the pfet is off while Z is high, so the keeper never conducts. The
plan put the pfet's gate on VPWR, but the router draws no gate contact to a rail. The first form of
the fault gated the pfet by CLK, which the generator no longer routes at dom_or8_mk_1's present
sizes (PDN 0.65, foot 1.95, inverter 2.00/0.65 um), and a fault whose build fails is no catch. The
fault's build regenerates the cells and signoff's faults check runs row hold_dom_or8_mk_1_ms on
the re-extracted cell.

At dom_or8_mk_1's first sizes (PDN 0.42, foot 0.84, inverter 1.00/0.42 um) no legal shrink of
the keeper pfet failed the hold row. The series nfet sets the keeper's current, and X ended the
window at the same level to 1 mV with the pfet at 0.42/0.15, 0.42/0.65 and 0.42/4.00 um (the
longest that the legal table allows). With both keeper devices at 0.42/4.00 um X still ended at
1.041 V at ss and 1.025 V at ss and 125 C, against switching points of 0.769 and 0.781 V at
those sizes. These come from variants drawn by ``ibkeep gen``, passed through signoff's drc, lvs
and pex, and run with ``signoff sim`` and the hold bench of commit 8165b36. They have not been
run again at the present sizes. The case stays on the pending list as a listed miss.

Checks against second simulations
---------------------------------

tests/test_bench_checks.py compares the bench figures of dom_or8_mk_1 at tt with other
simulations:

- the switching point in the cell against a DC sweep of the output inverter on its own (its
  devices copied from the extracted netlist into a deck of their own), within 3 mV;
- the resting X from the operating point against X at the end of the 10 ms window with the
  inputs at 0 V, within 5 mV;
- the inverter's leakage at rest, from its devices on their own, against the whole cell's leakage
  in that state (between 80 and 100 % of it);
- the unity noise gain against two transients that step the level to 3 % below and 3 % above it
  from the kept state and hold it for 20 us (Z must end under the level in the first and over it
  in the second). The DC-sweep value of the first version (0.485 V at tt) fails it, as Z ended
  at 3 mV with the level held at 0.500 V;
- the hold time of a copy of the netlist with the keeper pfet gated by CLK against C_X times the
  integral of dV over the leakage, from the level just after CLK rises down to the switching
  point. C_X comes from the charge that a 1 ns ramp of X over that range draws, and the leakage
  from operating points at five levels. On commit 8165b36 the bench gave 17.1 us and the
  calculation 14.5 us, with C_X of 6.9 fF and a leakage of 0.35 to 0.98 nA, and the test allows
  a ratio of 0.75 to 1.33.

tests/test_benches.py covers the state lists, each worst pick with unequal values in both orders,
the row reader and the command itself against a stand-in ngspice that answers with a missing,
garbled or short wave file or a time step too small.
