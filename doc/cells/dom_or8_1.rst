.. written by python3 -m char dom_or8_mk_1 dom_or8_1 dom_or16_mk_2 dom_a21o_mk_1 dom_and4_mk_1

dom_or8_1
=========

dom_or8_1 is a footed domino cell with a conventional keeper and drive strength 1. While CLK is low the foot is off and the dynamic node X is precharged high, so Z is low, and while CLK is high Z evaluates the function below.

Function
--------

.. code-block:: text

   Z = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7)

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
   * - A0
     - input
     - 0.83
     - 0.82
     - 0.84
   * - A1
     - input
     - 0.89
     - 0.87
     - 0.90
   * - A2
     - input
     - 0.84
     - 0.82
     - 0.85
   * - A3
     - input
     - 0.85
     - 0.84
     - 0.87
   * - A4
     - input
     - 0.83
     - 0.82
     - 0.84
   * - A5
     - input
     - 0.86
     - 0.84
     - 0.87
   * - A6
     - input
     - 0.85
     - 0.84
     - 0.87
   * - A7
     - input
     - 0.97
     - 0.95
     - 0.98
   * - CLK
     - input (clock)
     - 3.86
     - 3.75
     - 3.94
   * - Z
     - output
     -
     -
     -

Size and devices
----------------

The cell is 7.82 um wide (17 sites of 0.46 um) and 2.72 um high, an area of 21.2704 um2. W is the total width of a device over all its fingers.

.. list-table::
   :header-rows: 1
   :widths: 20 16 28 12 12 12

   * - Device
     - Role
     - Model
     - W (um)
     - L (um)
     - Fingers
   * - MN_PDN_A0
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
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
   * - MN_PDN_A3
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A4
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A5
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A6
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A7
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_FOOT
     - foot
     - nfet_01v8
     - 1.95
     - 0.15
     - 3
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

Delays, transitions and energy are given at a CLK slew of 0.1225 ns and a load of 0.0090 pF, which is index 3 of both axes of the 7 by 7 Liberty tables. Delays are taken from 50 % of CLK to 50 % of Z, and transitions from 20 % to 80 % of VDD. The evaluate arc is measured with A2 high and the precharge arc with every input high, the slowest input state of each. The fastest precharge, which bounds the hold margin of a flip-flop capturing Z, is measured with A0 high at tt_025C_1v80, A0 high at ss_100C_1v60, A1 high at ff_n40C_1v95.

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
     - 161.9
     - 252.5
     - 113.4
   * - Z rise transition
     - ps
     - 68.7
     - 98.1
     - 58.7
   * - CLK fall to Z fall (precharge)
     - ps
     - 589.9
     - 966.6
     - 420.4
   * - Z fall transition
     - ps
     - 124.7
     - 201.5
     - 93.6
   * - CLK fall to Z fall, fastest state
     - ps
     - 483.0
     - 798.0
     - 342.8
   * - Energy per cycle
     - fJ
     - 69.46
     - 55.75
     - 80.03
   * - Foot energy, on CLK's fall
     - fJ
     - 8.12
     - 7.13
     - 8.52
   * - Minimum CLK pulse width high
     - ps
     - 194.1
     - 295.8
     - 148.4
   * - Minimum CLK pulse width low
     - ps
     - 834.3
     - 1305.1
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
   * - A0
     - tt_025C_1v80
     - 329.2
     - 283.5
     - 441.7
     - -43.3
   * -
     - ss_100C_1v60
     - -105.5
     - 259.5
     - 546.9
     - -70.8
   * -
     - ff_n40C_1v95
     - -42.8
     - 282.3
     - 369.7
     - -27.2
   * - A1
     - tt_025C_1v80
     - 332.7
     - 283.5
     - 441.7
     - -43.3
   * -
     - ss_100C_1v60
     - -103.7
     - 259.5
     - 546.9
     - -70.8
   * -
     - ff_n40C_1v95
     - -42.8
     - 284.1
     - 369.7
     - -27.2
   * - A2
     - tt_025C_1v80
     - 324.4
     - 283.5
     - 441.7
     - -43.3
   * -
     - ss_100C_1v60
     - -105.5
     - 259.5
     - 548.7
     - -70.8
   * -
     - ff_n40C_1v95
     - -43.9
     - 282.3
     - 369.7
     - -27.2
   * - A3
     - tt_025C_1v80
     - 327.8
     - 283.5
     - 441.7
     - -43.3
   * -
     - ss_100C_1v60
     - -105.5
     - 259.5
     - 548.7
     - -70.8
   * -
     - ff_n40C_1v95
     - -42.8
     - 282.3
     - 369.7
     - -27.2
   * - A4
     - tt_025C_1v80
     - 329.2
     - 283.5
     - 441.7
     - -43.3
   * -
     - ss_100C_1v60
     - -105.5
     - 259.5
     - 546.9
     - -70.8
   * -
     - ff_n40C_1v95
     - -42.8
     - 282.3
     - 369.7
     - -27.2
   * - A5
     - tt_025C_1v80
     - 327.8
     - 283.5
     - 441.7
     - -43.3
   * -
     - ss_100C_1v60
     - -105.5
     - 259.5
     - 548.7
     - -70.8
   * -
     - ff_n40C_1v95
     - -42.8
     - 282.3
     - 369.7
     - -27.2
   * - A6
     - tt_025C_1v80
     - 327.8
     - 283.5
     - 441.7
     - -43.3
   * -
     - ss_100C_1v60
     - -105.5
     - 259.5
     - 548.7
     - -70.8
   * -
     - ff_n40C_1v95
     - -42.8
     - 282.3
     - 369.7
     - -27.2
   * - A7
     - tt_025C_1v80
     - 333.0
     - 283.5
     - 441.7
     - -43.3
   * -
     - ss_100C_1v60
     - -103.7
     - 259.5
     - 546.9
     - -70.8
   * -
     - ff_n40C_1v95
     - -42.8
     - 284.1
     - 369.7
     - -27.2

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
     - 0.0384
     - 0.0447
     - 0.0570
   * - low
     - A0
     - 0.0652
     - 0.0766
     - 0.0882
   * - low
     - A1
     - 0.0652
     - 0.0766
     - 0.0882
   * - low
     - A2
     - 0.0652
     - 0.0766
     - 0.0882
   * - low
     - A3
     - 0.0652
     - 0.0766
     - 0.0882
   * - low
     - A4
     - 0.0652
     - 0.0766
     - 0.0882
   * - low
     - A5
     - 0.0652
     - 0.0766
     - 0.0882
   * - low
     - A6
     - 0.0652
     - 0.0766
     - 0.0882
   * - low
     - A7
     - 0.0652
     - 0.0766
     - 0.0882
   * - low
     - all
     - 0.0664
     - 0.0785
     - 0.0892
   * - high
     - none
     - 0.0395
     - 0.0714
     - 0.0570
   * - high
     - A0
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - A1
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - A2
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - A3
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - A4
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - A5
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - A6
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - A7
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - all
     - 0.0179
     - 0.0150
     - 0.0300

The clock should be stopped in the sleep state, the CLK level whose worst state leaks less. A tie goes to CLK low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst, CLK low (nW)
     - Worst, CLK high (nW)
     - Sleep state
   * - tt_025C_1v80
     - 0.0664
     - 0.0395
     - CLK high
   * - ss_100C_1v60
     - 0.0785
     - 0.0714
     - CLK high
   * - ff_n40C_1v95
     - 0.0892
     - 0.0570
     - CLK high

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
     - at least 0.750
     - every corner
   * - Leakage, CLK stopped low, worst state (nW)
     - at most 0.150
     - every corner
   * - Leakage, CLK stopped high, worst state (nW)
     - at most 0.100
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
     - 1.800
     - 1.600
     - 1.950
   * - X at the end, every input at 0 V (V)
     - 1.800
     - 1.600
     - 1.950
   * - Unity noise gain (V)
     - 0.796
     - 0.756
     - 0.799
