.. written by python3 -m char dom_or8_mk_1 dom_or8_1 dom_or16_mk_2 dom_a21o_mk_1 dom_and4_mk_1

dom_a21o_mk_1
=============

dom_a21o_mk_1 is a footed domino cell with a modified keeper and drive strength 1. While CLK is low the foot is off and the dynamic node X is precharged high, so Z is low, and while CLK is high Z evaluates the function below.

Function
--------

.. code-block:: text

   Z = CLK & ((A1 & A2) | B1)

Inputs change while CLK is low. They must be set up before CLK rises and held as the table below gives, because X does not recover from a discharge until the next precharge. An input that rises while CLK is high still makes Z rise, and Liberty gives that arc too.

Pins
----

Input capacitance is in fF, the larger of the rise and fall values at the fastest input slew (0.01 ns), as in the Liberty files. VPWR, VGND, VPB and VNB are the supply and body pins, as in the hd cells.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - A1
     - input
     - 0.84
     - 0.83
     - 0.85
   * - A2
     - input
     - 1.30
     - 1.27
     - 1.32
   * - B1
     - input
     - 0.83
     - 0.82
     - 0.84
   * - CLK
     - input (clock)
     - 3.45
     - 3.37
     - 3.52
   * - Z
     - output
     -
     -
     -

Size and devices
----------------

The cell is 6.90 um wide (15 sites of 0.46 um) and 2.72 um high, an area of 18.768 um2. W is the total width of a device over all its fingers.

.. list-table::
   :header-rows: 1
   :widths: 20 16 28 12 12 12

   * - Device
     - Role
     - Model
     - W (um)
     - L (um)
     - Fingers
   * - MN_PDN_A1
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A2
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_B1
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_FOOT
     - foot
     - nfet_01v8
     - 1.30
     - 0.15
     - 2
   * - MP_PRE
     - precharge
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - 1
   * - MP_KEEP
     - keeper
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - 1
   * - MN_KEEP
     - keeper
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - MP_INV
     - inverter
     - pfet_01v8_hvt
     - 2.00
     - 0.15
     - 2
   * - MN_INV
     - inverter
     - nfet_01v8
     - 0.42
     - 0.15
     - 1

Timing and energy
-----------------

Delays, transitions and energy are given at a CLK slew of 0.1225 ns and a load of 0.0090 pF, which is index 3 of both axes of the 7 by 7 Liberty tables. Delays are taken from 50 % of CLK to 50 % of Z, and transitions from 20 % to 80 % of VDD. The evaluate arc is measured with A1, A2 high and the precharge arc with every input high, the slowest input state of each. The fastest precharge, which bounds the hold margin of a flip-flop capturing Z, is measured with B1 high.

Energy per cycle is the internal energy of one evaluate and one precharge with Z switching (rise_energy plus fall_energy). Leakage and the energy that charges the load are not included. After an evaluation that leaves Z low the foot node is discharged, and the first input to rise in the precharge charges it again. That foot energy is added to every entry of CLK's fall_power. CLK must stay high until Z has crossed 90 % of VDD, and low until X is precharged after an evaluation with every input high. Both pulse widths are found with the fastest CLK edge (0.01 ns) at the same load. The low width given is 1.5 times the one found, and no less than both ramps of a 0.5 ns CLK edge, and the falling setups hold after a precharge that short.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - CLK rise to Z rise (evaluate)
     - ps
     - 188.2
     - 301.7
     - 124.5
   * - Z rise transition
     - ps
     - 85.1
     - 128.6
     - 69.2
   * - CLK fall to Z fall (precharge)
     - ps
     - 416.1
     - 670.3
     - 301.4
   * - Z fall transition
     - ps
     - 106.0
     - 174.4
     - 76.6
   * - CLK fall to Z fall, fastest state
     - ps
     - 375.0
     - 604.4
     - 271.8
   * - Energy per cycle
     - fJ
     - 50.90
     - 40.73
     - 57.49
   * - Foot energy, on CLK's fall
     - fJ
     - 4.62
     - 3.92
     - 5.00
   * - Minimum CLK pulse width high
     - ps
     - 231.9
     - 361.7
     - 170.3
   * - Minimum CLK pulse width low
     - ps
     - 834.3
     - 1003.0
     - 834.3

Setup and hold
--------------

Each value is in ps and is the largest of its 2 by 2 table, over CLK and data slews of 0.01 and 0.5 ns, at the same load. A negative setup lets the input change after CLK rises, and a negative hold lets it change before the CLK edge.

- Setup, data falls: how long before CLK rises an input may fall without Z rising past 10 % of VDD, after an evaluation that discharged the nodes under it and the shortest precharge.
- Setup, data rises: how long before CLK rises an input must rise so that CLK to Z grows by 10 % at most.
- Hold after CLK rise: how long after CLK rises a falling input must stay high so that CLK to Z grows by 10 % at most.
- Hold after CLK fall: how long after CLK falls a rising input must stay low so that Z stays low and X precharges.

.. list-table::
   :header-rows: 1
   :widths: 8 20 18 18 18 18

   * - Pin
     - Corner
     - Setup, data falls
     - Setup, data rises
     - Hold after CLK rise
     - Hold after CLK fall
   * - A1
     - tt_025C_1v80
     - -67.4
     - 231.4
     - 396.3
     - -43.1
   * -
     - ss_100C_1v60
     - 437.3
     - 199.9
     - 516.3
     - -75.1
   * -
     - ff_n40C_1v95
     - -36.9
     - 240.0
     - 357.8
     - -4.1
   * - A2
     - tt_025C_1v80
     - -60.6
     - 207.6
     - 355.2
     - -50.0
   * -
     - ss_100C_1v60
     - 496.8
     - 196.0
     - 472.1
     - -84.3
   * -
     - ff_n40C_1v95
     - -31.2
     - 213.3
     - 316.8
     - -20.6
   * - B1
     - tt_025C_1v80
     - -46.9
     - 268.2
     - 379.7
     - -31.0
   * -
     - ss_100C_1v60
     - -58.5
     - 253.9
     - 466.1
     - -50.0
   * -
     - ff_n40C_1v95
     - -26.9
     - 264.9
     - 347.2
     - -9.2

Leakage
-------

Leakage is in nW, for every listed input state with CLK held low and held high.

.. list-table::
   :header-rows: 1

   * - CLK
     - High inputs
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - low
     - none
     - 0.0251
     - 0.0289
     - 0.0417
   * - low
     - A1, A2
     - 0.0398
     - 0.0482
     - 0.0586
   * - low
     - B1
     - 0.0353
     - 0.0445
     - 0.0533
   * - low
     - all
     - 0.0402
     - 0.0489
     - 0.0591
   * - low
     - A1
     - 0.0301
     - 0.0340
     - 0.0476
   * - low
     - A2
     - 0.0251
     - 0.0291
     - 0.0417
   * - high
     - none
     - 5.42
     - 23.4
     - 5.31
   * - high
     - A1, A2
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - B1
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - all
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - A1
     - 7.89
     - 30.7
     - 7.52
   * - high
     - A2
     - 5.45
     - 25.3
     - 5.31

The clock should be stopped in the sleep state, the CLK level whose worst state leaks less. A tie goes to CLK low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst, CLK low (nW)
     - Worst, CLK high (nW)
     - Sleep state
   * - tt_025C_1v80
     - 0.0402
     - 7.89
     - CLK low
   * - ss_100C_1v60
     - 0.0489
     - 30.7
     - CLK low
   * - ff_n40C_1v95
     - 0.0591
     - 7.52
     - CLK low

Output inverter
---------------

The switching point is the level of X at which the output inverter's output equals its input, with CLK low.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - Switching point (V)
     - 0.851
     - 0.796
     - 0.899
   * - Share of VDD (%)
     - 47.3
     - 49.7
     - 46.1

Hold time and noise margin
--------------------------

The hold bench precharges X, raises CLK and holds it high for 10 ms with the PDN in its worst off state and 0.3 V on every off input. The hold time is how long X stays above the switching point, so a full window means that the keeper holds X. The bench also gives X at the end of the window with every input at 0 V. The noise margin is the unity noise gain, the input level, ramped slowly with CLK high from the kept state, at which Z rises to meet it. Where an off state has inputs high, those stay at VDD while the level goes on the others, and the lowest result counts.

The stated values below are those that sign-off holds the cell to, after extraction.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Stated
     - Where
   * - Hold time, 0.3 V on the off inputs (ms)
     - at least 10.0
     - every corner
   * - Hold time, 0.3 V on the off inputs (ms)
     - at least 10.0
     - ss_100C_1v60 at 125 C
   * - Unity noise gain (V)
     - at least 0.500
     - every corner
   * - Leakage, CLK stopped low, worst state (nW)
     - at most 0.100
     - every corner
   * - Leakage, CLK stopped high, worst state (nW)
     - at most 40.0
     - every corner

Measured at each corner's own temperature:

.. list-table::
   :header-rows: 1

   * - Bench figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - Hold time (ms)
     - 10.000
     - 10.000
     - 10.000
   * - X at the end of the window (V)
     - 1.231
     - 0.995
     - 1.401
   * - X at the end, every input at 0 V (V)
     - 1.361
     - 1.176
     - 1.465
   * - Unity noise gain (V)
     - 0.724
     - 0.553
     - 0.800
