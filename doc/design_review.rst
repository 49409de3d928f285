Design review
=============

ibkeep draws footed domino cells for SKY130 with keepers chosen for low
leakage, and a 16-bit registered incrementer uses them for its wide detect
functions. Before design work the plan (*ibkeep architecture*) was reviewed
twice by readers who had no part in it, and this page keeps each fault they
showed, what we changed and what covers it.

First review
------------

These are the eleven findings of *Design review of the first plan*. Every fix
is in the plan. "Pending" names the part of the work that will bring the test
or run, and that part's rows are on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 3 32 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One poly column per device. The 0.84 um foot does not fit the nfet
       row (about 0.70 um between the poly endcap and difftap.9 to the
       nwell), and the output pfets of drive 2 and 4 exceed the 1.00 um pfet
       row, so DRC or abutment fails on the first cell.
     - high
     - Placement splits a device into parallel fingers of at most 0.65 um
       (nfet) and 1.00 um (pfet). The CDL keeps the total W, because LVS
       merges parallel devices.
     - Generator unit test that splits a 0.84 um foot into two fingers.
       drc and abutment of dom_or8_mk_1 in ``signoff run``.
   * - 2
     - A keeper with L = 0.21 or 0.42 um in a one-site column. The contacted
       pitch is L + 0.27 um, so licon.11a or poly.2 breaks at W/L 1 and 2, in
       16 of the 48 study variants, and no DRC runs on the variants.
     - medium
     - A column takes ceil((L + 0.27) / 0.46) sites. The sweep
       configuration runs with ``--only drc,lvs,pex`` before the study reads
       a netlist.
     - Generator unit test that places a two-site column at L = 0.21 um.
       The sweep's drc run is pending with the keeper study.
   * - 3
     - In a zero-delay simulation Z falls in the same instant that the
       falling-edge flip-flop samples it, so the zero flag and the byte carry
       read the precharged value.
     - high
     - Each cell's Verilog gives the fall of Z an explicit precharge delay,
       and the block's sign-off sets ``[sim] delay_ps`` for our cells.
     - Pending: the characteriser (Verilog models) and the block (inc16
       bench on RTL and in gate simulation).
   * - 4
     - The hold row cannot fail. With inputs at 0 V an unkept X stays above
       the switching point for milliseconds, so the keeper-shrunk fault is
       never caught. No legal shrink of the keeper pfet moves the hold
       level, because the modified keeper's series nfet sets its current.
     - high
     - The hold bench holds every off input at the stated low-level noise
       (0.3 V first). The fault stops the keeper conducting. The legal-shrink
       case stays a listed miss with the measured levels.
     - Spec rows hold_dom_or8_mk_1_ms and hold_dom_or8_mk_1_hot_ms (10 ms
       at tt, ss and ff, and at ss at 125 C, with 0.3 V on every input),
       and the fault keeper_shrunk, which signoff's faults check caught
       with X falling through the switching point 15, 8 and 80 us after CLK
       rose (tt, ss, ff) on the first sizes. The router draws no gate on
       VPWR, so the fault gates the keeper's series nfet by Z, which keeps
       the keeper off in both phases.
       The legal-shrink case is a listed miss on the pending list with its
       measured levels.
   * - 5
     - ABC sees dom_and4_mk_1 as a five-input AND with free input delays and
       maps static logic onto it, and the resizer may swap dom_or8_1 for
       dom_or8_mk_4, so the block no longer uses every cell.
     - high
     - Every ibkeep cell is in DONT_USE_CELLS and its instances are
       dont_touch.
     - Pending: the block. Its synthesised netlist must hold exactly the
       instances that the RTL names.
   * - 6
     - Hold checked against CLK rise proves nothing. A port timed from the
       rising edge (en) can fall in mid-evaluation and set overflow without
       a wrap, and OpenSTA passes it.
     - medium
     - Every domino input comes from a falling-edge flip-flop, ports are
       registered first and timed from the falling edge, and Liberty adds
       hold_falling (input rise after CLK fall).
     - Pending: the characteriser (hold_falling) and the block (timing at
       three corners, and a bench case with en falling mid-cycle).
   * - 7
     - The sleep switch fights the precharge pfet. SLEEP high with CLK low
       draws about 107 uA at tt, and SLEEP falling while CLK is high leaves
       Z stuck high for that phase.
     - high
     - The sleep nfet's source is on the foot node, so SLEEP acts as one
       more PDN input. The sleep state is CLK high with SLEEP high.
     - Pending: dom_or8_ss_1 (leak bench in both CLK states, and signoff's
       logic check).
   * - 8
     - CI over budget. The 2-core figures already summed to 59.3 minutes,
       and characterisation alone came to about 40 minutes on two cores.
     - high
     - 2 by 2 constraint grids with at most 8 bisection steps, a 10 ps
       maximum time step, per-pin jobs, and a budget of measured times with
       10 minutes of margin.
     - ``.ci/run`` prints the time of each step, and the README keeps the
       CI time table. The second review shows the fixed plan is still over
       (case 5 below).
   * - 9
     - The conventional keeper at W/L 6 nearly balances one 0.42 um PDN
       device at ss (X only 35 mV below the 0.769 V switching point), so the
       top of the sweep measures a PDN that barely wins.
     - medium
     - PDN and foot are sized so that the strongest keeper leaves X at least
       0.3 V below the switching point at ss. A DC run checks this at every
       point, and a point that fails is reported as a result.
     - Pending: the keeper study (DC ratio check, with a test just past its
       limit).
   * - 10
     - An operating point solved from zero lands in the evaluated state
       (X = 0.15 V, Z high), so the modified keeper's resting X near VDD
       minus Vth is never simulated and the sleep choice can be wrong.
     - medium
     - Each CLK-high state is reached through a precharge phase or a
       .nodeset, and the characteriser asserts that X ends above the
       switching point.
     - Pending: the characteriser (a test where an unseeded operating point
       lands low and must be caught).
   * - 11
     - Sizes the models cannot simulate (an nfet of 0.36 um has no model
       bin, and some keeper lengths abort the ss model check), and faults
       that cannot fire (a lone mcon on X is a dead stub, and a fault build
       through ``make`` stops at ``ibkeep check``).
     - medium
     - A legal W and L table in the template, checked by ngspice at every
       corner. The mcon fault drops one mcon of a met1 bridge on X in a cell
       that has one and is built with ``ibkeep gen`` alone, or is listed as
       a miss.
     - Spec reader unit tests on each side of each refusal (W 0.415 and
       0.42 um, L 0.145 um, a size off the 0.005 um grid, a missing and a
       garbled file). The ngspice test of every edge of the legal W and L
       table at every corner. The met1-bridge test and the mcon fault are
       pending with dom_or16_mk_2.

Second review
-------------

The cases of *the second review of the plan* were found by reading, without
simulation. Each held for the plan. All five concern parts that are not built
yet, so the rule below goes to the builder of that part, and each case stays
on ``signoff/pending`` under ``ibkeep-review`` until its part lands.

.. list-table::
   :header-rows: 1
   :widths: 3 34 8 35 20

   * - No.
     - Case
     - Severity
     - Rule adopted
     - Status
   * - 1
     - Setup is defined only for a falling input, so an input that rises
       after CLK rises (a slow inverted q bit, or a flip-flop launching on
       the rising edge) delays Z past its Liberty delay and OpenSTA reports
       nothing.
     - high
     - Characterise setup for rising inputs too, limited by the growth of
       the CLK-to-Z delay, and write it as rise_constraint. The block's
       timing check fails if any domino input is launched by a rising clock
       edge.
     - Half done. The characteriser writes setup_rising rise_constraint
       for every input, the latest a rising input may arrive and slow CLK
       to Z by 10 % at most (*Characterisation*, Timing model). The
       block's check is not built yet.
   * - 2
     - The noise bench puts one DC level on every input. In dom_and4_mk_1
       and dom_a21o_mk_1 that leaves several weak nfets in series, which is
       the strongest case, while a legal pattern with the other series
       inputs at VDD flips Z at a lower level.
     - medium
     - For cells with series inputs the noise bench also runs each
       hold-bench pattern, with the on inputs at VDD and the noise level on
       every off input, and the row states the lowest result.
     - Built in the noise bench for every cell, which runs each off state
       with inputs high beside the all-noise pattern. It is unit tested on
       made-up AND4, AO21 and OA22 functions only, as no series cell is
       drawn yet (their ung rows are pending with the cells).
   * - 3
     - With CLK stopped high, dom_or8_mk_1 leaks far more with every input
       low (X resting near 1.06 V at ss, so the inverter's pfet is partly
       on) than with an input high. A leak row that names no input state can
       report the low case and pick the wrong sleep level.
     - medium
     - At each CLK level the leak bench measures the PDN-on and PDN-off
       states, reaching the CLK-high ones through precharge. Each row states
       the worst, and the sleep level is chosen by comparing those worst
       values.
     - Built in the leak bench, which starts each operating point from
       where a precharge-and-evaluate transient left X and Z (10 ms for the
       kept states, which must have settled), and fails a state that rests
       on the wrong side of the switching point (*Benches*, Leakage). Spec rows leak_dom_or8_mk_1_high_nw (at most 25 nW,
       16.5 nW measured at ss) and leak_dom_or8_1_high_nw. From the first
       run, before the bench: an ngspice operating point
       of the netlist that ``signoff extract`` wrote for dom_or8_mk_1, at
       ss_100C_1v60 with CLK at VDD and .nodeset X = VDD, Z = 0, rests X at
       1.158 V and draws 16.5 nW with every input low, against 1.6 nW with
       A0 high. dom_or8_1 draws 0.033 nW with every input low. A 2 us
       transient from precharge instead left X at 1.78 V, above VDD, because
       CLK couples into X as it rises, so the bench must solve the rest state
       rather than end a short transient.
   * - 4
     - CI runs only the cells configuration. The block's own sign-off (flag
       bench, gate simulation, equivalence, timing at three corners) is
       never run, so a change that breaks hold_falling at a domino input
       still passes CI.
     - high
     - ``make test`` builds the block and runs both ``signoff/ibkeep.toml``
       and ``signoff/inc16.toml`` whole, and fails if either fails.
     - Not built yet (block and its sign-off configuration).
   * - 5
     - Characterisation at the plan's settings needs about 22.6 minutes on
       two cores, not 12, so the 2-core CI total comes to about 62 minutes
       against a limit of 60.
     - high
     - Characterisation is budgeted at its real cost and cut until the
       2-core total, installs included, is under 50 minutes. Model loads are
       counted per ngspice process actually started. The rising-input setup
       of case 1 is counted in.
     - Open, measured over. The characteriser of the two OR8 cells ran
       1,403 s of ngspice work on two cores, which scales to about 100 CPU
       minutes for the nine cells. The arithmetic is below.

Characterisation budget
~~~~~~~~~~~~~~~~~~~~~~~

We recomputed the plan's figures (*ibkeep architecture*, sections
Characterisation and Budgets) with its 0.12 s a transient, which is the
dom_or16 figure and so errs high for smaller cells, and 9 s a model load.
The case holds.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Item
     - Count
     - CPU minutes
   * - Constraints: 67 inputs, 3 constraints, 4 grid points, 8 steps,
       3 corners
     - 19,296 transients
     - 38.6
   * - Arc tables: 9 cells, 7 by 7 points, 3 corners
     - 1,323 transients
     - 2.6
   * - Model loads: 9 cells at 3 corners
     - 27 loads
     - 4.1
   * - Total
     -
     - 45.3

Beyond what the case says, we found the following.

- 45.3 CPU minutes take at least 22.6 minutes on two cores and 5.7 on eight,
  so the plan's 8-core figure (4 minutes) is low too. The 2-core total is
  3 + 0.3 + 2 + 22.6 + 8 + 8 + 18 = 61.9 minutes before installs. The plan's
  table as written sums to 51.3 minutes, which already leaves less than the
  10 minutes of margin it promises.
- dom_or8_ss_1's SLEEP follows the same input timing as a PDN input, so it
  needs setup and hold as well. That makes 68 constrained pins, not 67.
- The rising-input setup of case 1 makes four constraints. With 68 pins the
  constraint runs become 26,112 transients (52.2 CPU minutes), and
  characterisation about 59 CPU minutes, or 29.5 minutes on two cores.
- The plan's 27 model loads assume one ngspice process for each cell and
  corner, while its per-pin jobs would start one for each pin and corner.
  That is 204 loads, about 31 CPU minutes. A worker must therefore keep one
  process for a cell and corner and take that cell's pin jobs in turn.
- The plan's "about 80 CPU minutes" for a 3 by 3 grid with 10 steps counts
  two constraints. With three it is about 115.

The other 2-core rows of the plan add up to 39.3 minutes. To stay under 50
minutes with installs, characterisation must fit in about 10 minutes on two
cores, or about 20 CPU minutes. With 6.7 CPU minutes of arc tables and model
loads, that leaves about 6,700 constraint transients, a quarter of 26,112.
One way to get there is to simulate one pin of each class of electrically
equivalent inputs (15 classes over the nine cells, counting each series
position of dom_and4_mk_1 and dom_a21o_mk_1 and the SLEEP pin as its own) and
to start each bisection from its neighbouring grid point. If a seeded search
needs 4 steps, a search averages 5 instead of 8, and that gives 15 x 3 x 4 x 4 x 5 = 3,600
transients, 7.2 CPU minutes. These were planning figures. Two of them did not
hold once the characteriser ran. signoff's arcs check does not simulate setup
and hold for a cell with ``precharge = "!CLK"`` (it notes that no allowed
input sequence shows them), so a class whose pins differ would not be caught
there. And each search of the characteriser as built takes about 12 runs, not
5, because it searches coarse and then fine to keep 1 ps or 1 % of the value.
On the two OR8 cells at three corners it ran 13,785 transients and operating
points, 1,403 s of single-thread ngspice work, 706 s on two workers (commit
66b610b in ``.ci/run`` limited to two cores).

Review of the generator as built
--------------------------------

The generator departs from the plan in how it places columns and gate contacts, in its split
columns for the modified keeper, in its two-phase router and in the implant stripes it writes
(*The generator*, this project's page). One reviewer who had no part in it read only the
specification, the plan and that page, and worked the cases below.

.. list-table::
   :header-rows: 1
   :widths: 3 34 8 33 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The PSDM stripe from y = 1.355 um covers the gate contacts of the PDN, which sit from about
       1.1 um up, so licon.9 (0.11 um from a poly contact to PSDM) fails. Neither Magic's rules
       (a poly contact against pfet diffusion only) nor the kit's KLayout deck (licon.9 not coded)
       see it. We confirmed it on the GDS that Magic wrote from the first committed views: 10 of
       the 13 poly contacts of each OR8 cell lay inside PSDM.
     - high
     - The PSDM hint is notched over every poly contact, as hd does, and never rises over the
       PSDM that Magic derives from the pfet diffusion, with every notch and every PSDM finger at
       least 0.38 um wide. ``ibkeep check`` checks licon.9, psdm.1 and psdm.2 against the outline
       that Magic derives from the diffusion and the .mag's hints, and a pending row with a reason
       starting 'tool:' records that signoff's drc cannot see licon.9.
     - Unit tests ``poly_contacts_keep_licon9_from_the_psdm_written``,
       ``a_poly_contact_inside_psdm_breaks_licon_9``,
       ``a_notch_never_rises_over_the_psdm_of_the_pfet_beside_it`` and
       ``a_finger_of_psdm_between_two_notches_is_lifted``. A KLayout probe of the GDS that
       signoff writes found no poly contact within 0.11 um of PSDM after the first fix.
   * - 2
     - The plan's CI budget: characterisation is 45 CPU minutes, at least 22.5 minutes on two
       cores, which takes CI over 60 minutes, and per-pin jobs that each load the models add
       about 30 CPU minutes.
     - high
     - The same case as the second review's case 5, held there with its rule.
     - Pending: the characteriser (ibkeep-review:char_budget).
   * - 3
     - A split column needs both keeper devices together at most 1.00 um wide. In the keeper
       sweep W/L 1 to 3 split and W/L 4 to 6 (1.20 to 1.80 um) do not, so the sweep would mix a
       change of keeper size with a change of layout.
     - medium
     - The study must draw every point of one sweep in one arrangement and report each point's
       X and KEEP wiring capacitance beside it. It also needs a new W/L 1 point, because the legal
       pfet_01v8_hvt has no legal length between 0.25 and 0.65 um (at ss_100C_1v60 the on current of
       a 0.42 um wide pfet rises with L there, and at 0.42/0.42 um the transient stops with
       "Timestep too small"). The nearest legal W/L of 1 is 0.65/0.65 um.
     - Pending: the keeper study (ibkeep-study:keeper_sweep).
   * - 4
     - The LEF would lack VPB and VNB, so the block's power grid could not connect them.
     - low
     - No change. The LEF has VPB on the nwell and VNB on the pwell, as hd has, and the page now
       says so.
     - signoff's lef check of both cells.
   * - 5
     - dom_or8_mk_4 puts its four output inverter fingers in four adjacent columns, all gated by
       X. Their gate contacts can only sit between about 0.985 and 1.245 um, so three adjacent
       pads cannot all keep poly.2 if pads of one net stay apart. The reviewer could not decide
       this from the page.
     - medium
     - Adjacent pads of one gate net must merge into one pad before that cell is drawn.
     - Pending: dom_or8_mk_4 (ibkeep-cells:dom_or8_mk_4).
   * - 6
     - Which net of a modified-keeper cell gets a met1 bridge depends on the placement, so the
       dropped-mcon fault could find no bridge on X.
     - low
     - Both OR8 cells have mcons on X today (3 in dom_or8_1, 4 in dom_or8_mk_1). The fault's unit
       test must assert the bridge in the cell it patches.
     - Pending: the dropped-mcon fault (ibkeep-fault:mcon_dropped).

Review of the characteriser
---------------------------

The characteriser as built changes the plan's timing model: Z also has a
combinational arc from each input, the CLK arcs carry a ``when`` naming the
input state they were measured in, and an input's energy is measured with the
foot node already charged. One fresh reviewer read the specification, the plan
and *Characterisation*, and worked the cases with a schematic OR8 of their own
in ngspice and a small Liberty in OpenSTA. Six faults came back.

.. list-table::
   :header-rows: 1
   :widths: 3 34 8 35 20

   * - No.
     - Case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The measured cost of the two OR8 cells scales to about 140 CPU
       minutes for the nine cells, about 70 minutes on two cores (by the
       reviewer's count; about 100 and 50 by the two-core run of commit
       66b610b).
     - high
     - Not fixed yet. One pin of each class of equivalent inputs, a smaller
       input-to-Z table and fewer search runs. The reviewer's count of a
       model load for every input job does not apply: a worker keeps its
       ngspice process for a cell and corner across that cell's jobs.
     - ``ibkeep-review:char_budget`` and ``ibkeep-budget:characterise``
       on signoff/pending, and the README's budget table.
   * - 2
     - At ff_n40C_1v95 the reviewer's schematic OR8 solved to the evaluated
       state (X 0.38 V) from the ``.nodeset``, so the rest-state check would
       stop characterisation.
     - high
     - None needed for the two cells built. Their extracted netlists rest at
       X = 1.438 V (dom_or8_mk_1) and 1.95 V (dom_or8_1) with CLK high and
       every input low at ff, above the switching point of 0.861 V, in the
       run for this change. A cell that lands low fails the run by name
       rather than writing a wrong figure.
     - The rest-state check in every characterisation run, and
       ``test_clk_high_rest_state_from_zero_is_caught``.
   * - 3
     - After an evaluation with the function false, the first input to rise
       in precharge charges the foot node (12.2 fJ at tt in the reviewer's
       schematic). Neither the precharge energy of Z nor the input's energy
       holds it.
     - medium
     - Not fixed yet. The charge belongs on the CLK groups, measured from a
       discharged foot node.
     - ``ibkeep-char:foot_energy`` on signoff/pending.
   * - 4
     - The setup definition for a falling input read "keep Z within 10 % of
       VDD", which can be read as Z near VDD.
     - low
     - *Characterisation* now says Z stays below 10 % of VDD. The code
       always tested Z against 10 % of VDD from ground.
     - ``test_constraint_holds_at_its_value_and_breaks_short_of_it``.
   * - 5
     - OpenSTA's hold check at a falling-edge flip-flop that captures Z takes
       the smallest CLK-fall delay, and the one listed arc is the slowest
       state. For dom_or8_mk_1 at tt the state with every input high gives
       478 ps and one path gives 410 ps, so the hold slack reads 68 ps high.
     - low
     - Fixed. Liberty gives a second CLK-fall arc, with its ``when``, in
       the fastest of the same states, and the datasheet gives its delay.
     - signoff's arcs check of that table; unit tests of the fastest pick
       in both orders.
   * - 6
     - For dom_or8_ss_1 the worst-state rule nearly ties between the CLK
       levels, while the plan fixes its sleep state at CLK high with SLEEP
       high. In that state Z is high, so the output nfet does see VDS.
     - low
     - Not fixed yet. The cell is not built. Its sleep state will come from
       its keeper, and the plan's sentence on the output nfet is wrong.
     - ``ibkeep-cells:dom_or8_ss_1`` on signoff/pending.

Checked and held, by the reviewer's runs: OpenSTA times a falling-edge
launch to CLK rise as a half cycle and checks hold_falling against the same
falling edge; conditional CLK arcs with no default arc are used; the
input-to-Z arcs are timed to the next falling edge; the modified keeper rests
X at 1.33 V (tt) and 1.13 V (ss) with the PDN off; the worst-state rule picks
CLK low for the modified keeper; subtracting C VDD\ :sup:`2` on the rise of
Z keeps the energy of a cycle.


Review of pin access
--------------------

OpenROAD's router could not reach the inputs of the first two cells, so the generator now gives
every signal pin two access points and keeps met1 clear of them (*The generator*, section Pin
access). One reviewer who had no part in the change read only the specification, the plan and a
page describing the change, and worked the cases below with OpenROAD's ``pin_access`` on test
cells of their own.

.. list-table::
   :header-rows: 1
   :widths: 3 34 8 33 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Points on the met1 x tracks (0.17 + 0.34 i um) were counted in the cell's own coordinates,
       but those tracks belong to the block and meet a cell's grid only every 17 sites. A test pin
       that covered only met1-track points got its access point 0.04 um off the pin.
     - medium
     - Fixed. Only the li1 x tracks count.
     - ``access_points_are_counted_on_the_li1_tracks_only`` in tests/unit/test_access.cpp;
       tests/test_openroad_access.py, which fails a pin with fewer than two points as OpenROAD
       counts them.
   * - 2
     - Pads of two different pins were never checked against each other. Two pins one track row
       apart in one column keep li1 apart, but their pads are 0.11 um apart, so "two points" could
       mean one usable point.
     - medium
     - Fixed. A point counts only where its pad clears the points already taken by the other pins,
       the pins with the fewest points choosing first. The router's stubs and kept pads follow the
       same rule.
     - ``a_point_that_only_conflicts_with_another_pin_does_not_count`` and
       ``pads_one_row_apart_conflict_and_two_rows_apart_do_not``.
   * - 3
     - A break in a trail was said to cost no wire. That holds at a supply contact only. A break
       where a PDN input meets the foot costs a second FOOT contact and a wire, and a break at an
       inner node of a stack would load the node that shares charge with X.
     - medium
     - The page now says what each break costs. A break is made only between an input finger and
       a finger of another kind, never between two inputs, so no inner node of a stack is broken.
     - The hold rows of the library cells in signoff/ibkeep.toml; LVS of every family cell.
   * - 4
     - Drawing input permutations once fits an OR only. Swapping A1 and B1 of dom_a21o_mk_1
       changes the function, and A1 and A2 are two positions of one stack.
     - medium
     - Fixed. Two placements count as one only where the swapped inputs sit between the same two
       diffusion nets with the same width, which holds for the inputs of an OR and never for two
       positions of a stack or for inputs of different widths.
     - LVS of every family cell (AO21, AO22, AO31, OA22, AND4).
   * - 5
     - The keeper study's baseline now differs in layout as well as in keeper: dom_or8_mk_1 is 20
       sites and dom_or8_1 18, so their X wiring and diffusion differ.
     - medium
     - Not fixed. The study is not built yet. Its variants must share one placement of the PDN,
       foot and inverter.
     - ``ibkeep-study:keeper_sweep`` on signoff/pending.
   * - 6
     - dom_or8_mk_1 is 25.02 um2 and dom_or8_1 22.52 um2 against 21.27 um2 for or4_1, or4_1 and
       or2_1, where both were 20.02 um2 before.
     - low
     - Not fixed. Pin access costs two to four sites on these cells. The sizing of the central
       cells sets their final area.
     - ``ibkeep-cells:or8_area`` on signoff/pending.
   * - 7
     - The routing test placed the cells in N and FS only, beside dfxtp_1, while ORFS mirrors cells
       to FN and S and the block uses dfrtn_1.
     - low
     - Fixed in part. Each cell is placed in N, FN, FS and S, two instances abutting each other,
       between dfrtn_1 flip-flops. No tap cell is placed beside them.
     - tests/test_openroad_access.py.
   * - 8
     - The change named a 30 million-step count and up to four routings for each drawing without a
       time, so a spec that drew before could now run out of steps unseen.
     - low
     - The family is run again in CI on every spec that drew before, and the README's budget table
       measures the generate step. The page gives the count and the steps of each library cell.
     - signoff/family.toml in ``make test``; the README's budget table.

Checked and held, by the reviewer's runs: a stacked via1's met1 pad covers the L1M1 pad and meets
met1's least area, with 0.14 um to every met1 the change allows; eight adjacent inputs can all go
straight up on met2's 0.46 um pitch; no hd cell has met1 other than rails within 0.07 um of a side;
mcons keep ct.2 through the met1 clearance; the track rows map onto themselves under FS; OpenROAD
accepted a point where only the turned pad fits; dom_or16_mk_2's FOOT, X and CLK fit rows 0.51,
0.85 and 1.19 under the pads.

Review of the block's clocking and the characterisation budget
---------------------------------------------------------------

Findings 18 to 20 of *Review of the block's clocking and the characterisation budget* concern the
characteriser, and the change that brought input classes answers them. Findings 16 and 17 wait
for the block.

.. list-table::
   :header-rows: 1
   :widths: 3 34 8 33 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 18
     - A1 and A2 of dom_a21o_mk_1 were put in one class, though they are the two positions of one
       stack, and a shared value is optimistic for one of them.
     - medium
     - Fixed. Classes come only from symmetries of the PDN graph that keep X and the foot fixed,
       with device sizes kept (*Characterisation*, section Jobs and input classes).
     - tests/test_char_classes.py: OR, AND4, AO21, OA22, two stacks in parallel, unequal widths
       and a garbled graph.
   * - 19
     - A 5 ps allowance of pessimism breaks "disturbed 30 % short" for small values.
     - medium
     - Fixed. Every search ends on the passing end of a bracket no wider than 2 ps or 20 % of the
       value, and every member of a class gets its own short search at each grid point.
     - ``test_a_class_member_holds_at_its_value_and_breaks_short_of_it`` (A5 of dom_or8_1 at tt)
       in tests/test_char_checks.py; doc/reports/constraints_ss_100C_1v60.txt, the 624 values of
       the five cells at ss against a full search of each pin, greatest pessimism 2.04 ps, two past
       their bound (``ibkeep-char:constraint_bound``).
   * - 20
     - The plan's means did not reach its budget, since a transient holding several table points
       saves little and the ss models take 9.4 s to load.
     - medium
     - Fixed. Tables are shared within a class with one point checked, a worker keeps its
       benches open, the deck copies the model section (0.3 s to load) and sources change in
       place without a reset.
     - ``make char-cost``, which .ci/run prints, and the README's budget table.

Review of the characterisation budget
-------------------------------------

The characteriser now characterises one input of each class in full, searches by false position,
alters its sources in place, copies the model section into its deck, measures the foot energy and
defines hold_rising and the pulse widths anew (*Characterisation*). One reviewer who had no part in
the change read only the specification, the plan and that page, and worked the cases with schematic
OR8 and AND4 cells of their own in ngspice at ss.

.. list-table::
   :header-rows: 1
   :widths: 3 34 8 33 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - min_pulse_width_low was checked only by an evaluation with every input low. In the
       reviewer's AND4 the low time that passed that check (160 ps) let an evaluation with A, B and
       C high fail by charge sharing up to 205 ps.
     - high
     - Fixed. The next evaluation takes every off state of the PDN and the longest low time wins.
       On the extracted dom_fam_ao31_mk at ss the width grows from 565 to 609 ps.
     - ``test_pulse_width_low_takes_the_worst_off_state_of_a_stack`` in tests/test_char_checks.py.
   * - 2
     - min_pulse_width_high grows with the load on Z (281 to 2,602 ps from 5 to 100 fF in the
       reviewer's OR8), and the page named no load.
     - medium
     - Not changed. The path from CLK's rise through Z to a falling-edge flip-flop is timed by STA
       with the CLK-to-Z arc at its real load, so the width is the cell's bound at the middle load
       (9 fF) and the fastest CLK edge, which the page and the datasheet now state.
     - The block's timing at three corners, when the block is built.
   * - 3
     - The 10 ps time step moves a constraint's root by up to 1.2 ps against a 1 ps step, so a value
       that is never optimistic at 10 ps can be short of a finer simulation.
     - medium
     - Not fixed. On the extracted cells 4 of 32 values were 0.23 to 0.86 ps short of a 1 ps-step
       search. A confirming run at a finer step would take about a third of the budget again.
     - ``test_constraints_hold_at_a_1_ps_step``, a listed miss, and ``ibkeep-char:step_bias`` on
       signoff/pending.
   * - 4
     - A stack input's rising setup is searched with the function true. With the function false a
       late rise shares charge with X, and the reviewer's AND4 came within 35 mV of the switching
       point.
     - medium
     - Fixed. For each off state with the input high, the rising setup is also searched after an
       evaluation with every input high (stack nodes discharged), with Z kept low and X above the
       switching point, and the later value wins. On the extracted dom_fam_ao31_mk and
       dom_fam_and4_k021 at ss no input sets a bound that way (X falls to 1.37 V at the latest rise
       of A1, against a switching point of 0.77 V).
     - ``test_a_stack_input_rising_late_with_the_function_false_shares_charge_and_keeps_z_low``.
   * - 5
     - The foot energy on CLK's fall_power makes an idle clock cost 4.3 to 7.4 fJ where signoff's
       run of CLK alone finds 0.13 to 0.31 fJ, and its six arcs items stand as ``tool:`` rows.
     - medium
     - Not changed. The charge is spent only after an evaluation that left Z low, when an input
       next rises, and no pin's energy that signoff simulates with the other pins held can show
       it. CLK's fall is the one event of every cycle, so the figure stays there, pessimistic for
       a cycle that switches Z. The ``tool:`` rows name each item and our own checks stand in.
     - ``test_foot_energy_against_a_separate_transient`` and
       ``test_clk_fall_power_holds_the_foot_energy``.
   * - 6
     - The page did not say how SLEEP of dom_or8_ss_1 enters the classes, constraints, leakage
       states and sleep state.
     - low
     - Not fixed. The characteriser refuses an input that the PDN function leaves out, so the cell
       cannot be characterised by mistake. Its row lists what SLEEP needs.
     - ``ibkeep-cells:dom_or8_ss_1`` on signoff/pending.
   * - 7
     - By the plan's own figures the main jobs stay at about 12.5 CPU minutes, and the page gave no
       measured projection.
     - medium
     - Measured instead. The change already halves the precharge runs in other states, and the page
       now gives ``make char-cost``'s projection (20.3 CPU minutes for the nine cells in the two-core CI
       run of commit 2dbd2f7).
     - ``make char-cost`` in .ci/run and the README's budget table.

Checked and held, by the reviewer's runs: the copied model section gives the same operating point
as ``.lib`` to every printed digit and loads in 0.33 s against 6.7 s; a run after ``alter`` matches
a fresh run to six digits; the push-out of CLK to Z falls smoothly with the hold time (about 2.5 ps
a ps), so false position suits it; no run that passed the new hold_rising left Z falling back; and
no symmetry that keeps X and the foot fixed swaps two positions of a series chain.

Review of the central cells' sizes
----------------------------------

The five central cells were sized by the sizing bench (*Sizing*), and a reviewer who saw only the
specification, the plan and that page worked the chosen sizes through schematic ngspice runs with
estimated wiring. The rows below are its findings, then the faults that came with the cells and
what was found after.

.. list-table::
   :header-rows: 1
   :widths: 3 32 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - dom_and4_mk_1: after an evaluation with 0111 leaves the stack nodes low, D falls and A
       rises 0 to 0.15 ns before CLK. The function stays false, but at ss X dipped to 0.72 V
       against a 0.796 V switching point and Z rose to 1.08 V. A 0.84 um stack made it worse.
     - high
     - Already covered: since the characterisation budget work, a stack input's setup_rising is
       also searched with the function false after the stack nodes are discharged, so the
       Liberty bounds this rise (A's setup_rising at ss is up to 0.085 ns). The stack stays at
       0.65 um.
     - The setup_rise_false case of the characteriser and its review row above; signoff's logic
       and liberty checks on dom_and4_mk_1.
   * - 2
     - dom_or16_mk_2 with a 0.42 um precharge pfet: Z fell 1.0 to 1.2 ns after CLK at ss, most
       of the 1.5 ns half, and the page gave only the precharge delay at tt.
     - medium
     - The precharge pfet is 0.84 um (488 ps at ss on the drawn netlist, 2 ps more CLK to Z, the
       same 30 sites). The bench reports the precharge delay at ss too. The page's reason for a
       small precharge pfet was wrong, because the flip-flops' hold binds at ff, and is gone.
     - ``make sizing`` (pre ss column) and the Liberty's min_pulse_width_low, which signoff's
       liberty check reads.
   * - 3
     - Leakage with CLK stopped high: the reviewer's 10 ms transients read 90 to 127 nW at ff
       for every modified-keeper cell, past 25 nW, and called ff the worst corner.
     - medium
     - Not taken as found. On the extracted dom_or8_mk_1 the same 10 ms transient settles X at
       1.328, 1.135 and 1.438 V (tt, ss, ff), equal to the DC rest to 1 mV, but its supply current
       at 10 ms read 102, 78 and 131 nW where the DC operating point at that X gives 12.2, 51.0
       and 11.0 nW. We take the difference for capacitive current at the 10 us step, since the same
       run read -65 nW at 1 us. The leak rows
       use the DC figure at all three corners. dom_or8_mk_1's 51.0 nW at ss is past its stated
       25 nW and stays on the pending list. The new cells state 40 to 90 nW.
     - Spec rows leak_NAME_high_nw at tt, ss and ff; the row
       ``ibkeep:spec:leak_dom_or8_mk_1_high_nw`` on signoff/pending.
   * - 4
     - The targets follow no one rule: against the kit's own slowest edges some are far inside
       and some barely inside, and "not met by 0.2 ps" is within signoff's re-simulation
       tolerance.
     - low
     - The page now says where each target came from and gives our bench's kit figures beside
       it. A miss stays a miss, however small.
     - doc/comparison.rst, which ``python3 -m benches.comparison`` fails to write while a missed
       target has no row on signoff/pending.
   * - 5
     - The page compared the two OR8 widths "at the same inverter" although their inverter
       nfets differ, and dom_or16_mk_2 (drive 2) had the same output stage as dom_or8_mk_1.
     - low
     - The text gives both widths, and says why the OR16 doubles only the pfet (Z falls in
       precharge, and 2.00/1.30 um did not draw).
     - None; a page correction.
   * - 6
     - The page claimed about 198 ps for a 0.84 um stack from the sweep, which keeps the drawn
       wiring of one finger a device.
     - low
     - Dropped. A split stack with a 2.00 um inverter pfet does not route yet, and it would make
       case 1 costlier.
     - ``ibkeep-gen:split_stacks`` on signoff/pending.
   * - 7
     - The wider PDN raises each domino input's capacitance (0.29 to 0.44 fF at ss by gate
       charge), about 2.3 fF more on a net that feeds fifteen carry inputs, in the block's tight
       precharge half.
     - low
     - Not fixed here. The block's budget must take the input capacitance from our Liberty.
     - ``ibkeep-block:inc16`` on signoff/pending.
   * - 8
     - The router drops the only mcon that joins one end of X's met1 bridge to li1, leaving X
       open in the layout while the CDL is whole.
     - high
     - Fault mcon_on_x (a patch to the router, built with ``ibkeep gen`` alone) must fail lvs,
       and mcon_on_x_check must make ``ibkeep check`` report the open.
     - signoff's faults check; tests/test_x_bridge.py, which shows that dom_or8_1's X hangs on one
       mcon at each end of its bridge.
   * - 9
     - The A1 and B1 pin labels of dom_a21o_mk_1 swapped in the layout.
     - high
     - Fault a21o_pins_swapped must fail lvs.
     - signoff's faults check.
   * - 10
     - keeper_shrunk gated the keeper pfet by CLK, which the generator no longer routes at
       dom_or8_mk_1's new sizes, and a fault whose build fails is no catch.
     - medium
     - The fault gates the keeper's series nfet by Z instead, which keeps the keeper off in both
       phases and routes.
     - signoff's faults check with spec row hold_dom_or8_mk_1_ms.
   * - 11
     - With transients at a 10 ps step, dom_or8_1's A7 transition at ff, 53 ps and 0.5 fF was
       21.8 ps in the Liberty (shared from A0, whose own run at 10 ps gave the same) and 19.8 ps
       in signoff's run.
     - medium
     - A Z transition under 40 ps is measured again at a 2 ps step (19.8 ps there). A member is
       also held to its class's table at the least load, where its own wiring weighs most.
     - tests/test_char_sharing.py, tests/test_char_fine_step.py and signoff's arcs check.
   * - 12
     - Falling setups were searched from a settled precharge, so in a clocked cell Z rose to 41 % of
       VDD at them.
     - high
     - Searched after an evaluation and a min_pulse_width_low precharge, 1.5 times the least.
     - ``test_falling_setup_holds_after_a_clocked_evaluation``

Checked and held, by the reviewer's runs: the hold rows at ss and 125 C with 0.3 V on the off
inputs (X ends 0.14 to 0.21 V above the switching point, the OR16 holds at 0.40 V too); unity noise
gain at ss from 0.485 V (OR16) to 0.757 V (dom_or8_1); the PDN wins by 0.45 to 0.67 V against the
cell's own keeper and by 0.49 V (OR8) and 0.51 V (OR16) against the 0.90/0.15 um keeper; no dip
when the inputs settle early in precharge; about 0.39 ns of slack left in the evaluation half; and
CLK low stays the sleep state of every cell. Not checked by the reviewer: extracted wiring, widths,
energy, the sweep's scaling, and any OpenSTA or signoff run.
