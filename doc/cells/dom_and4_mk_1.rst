.. written by python3 -m char dom_or8_mk_1 dom_or8_1 dom_or16_mk_2 dom_a21o_mk_1 dom_and4_mk_1

dom_and4_mk_1
=============

dom_and4_mk_1 is a footed domino cell with a modified keeper and drive strength 1. While CLK is low the foot is off and the dynamic node X is precharged high, so Z is low, and while CLK is high Z evaluates the function below.

Function
--------

.. code-block:: text

   Z = CLK & (A & B & C & D)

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
   * - A
     - input
     - 0.81
     - 0.80
     - 0.82
   * - B
     - input
     - 1.04
     - 1.00
     - 1.08
   * - C
     - input
     - 1.07
     - 1.04
     - 1.10
   * - D
     - input
     - 1.09
     - 1.07
     - 1.10
   * - CLK
     - input (clock)
     - 3.41
     - 3.33
     - 3.48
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
   * - MN_PDN_A
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_B
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_C
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_D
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

Delays, transitions and energy are given at a CLK slew of 0.1225 ns and a load of 0.0090 pF, which is index 3 of both axes of the 7 by 7 Liberty tables. Delays are taken from 50 % of CLK to 50 % of Z, and transitions from 20 % to 80 % of VDD. The evaluate arc is measured with every input high and the precharge arc with every input high, the slowest input state of each. The fastest precharge, which bounds the hold margin of a flip-flop capturing Z, is measured with every input high.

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
     - 269.5
     - 439.7
     - 172.3
   * - Z rise transition
     - ps
     - 112.1
     - 174.2
     - 83.7
   * - CLK fall to Z fall (precharge)
     - ps
     - 426.4
     - 679.6
     - 311.2
   * - Z fall transition
     - ps
     - 106.7
     - 175.0
     - 77.0
   * - CLK fall to Z fall, fastest state
     - ps
     - 426.4
     - 679.6
     - 311.2
   * - Energy per cycle
     - fJ
     - 53.82
     - 42.24
     - 61.59
   * - Foot energy, on CLK's fall
     - fJ
     - 4.55
     - 3.83
     - 4.81
   * - Minimum CLK pulse width high
     - ps
     - 324.5
     - 521.0
     - 225.1
   * - Minimum CLK pulse width low
     - ps
     - 834.3
     - 1036.9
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
   * - A
     - tt_025C_1v80
     - -110.8
     - 139.9
     - 443.2
     - -0.4
   * -
     - ss_100C_1v60
     - 376.7
     - 84.9
     - 625.4
     - -55.7
   * -
     - ff_n40C_1v95
     - -53.0
     - 176.7
     - 382.9
     - 36.4
   * - B
     - tt_025C_1v80
     - -102.2
     - 141.6
     - 408.1
     - -42.1
   * -
     - ss_100C_1v60
     - 418.9
     - 108.5
     - 584.5
     - -111.4
   * -
     - ff_n40C_1v95
     - -48.7
     - 169.9
     - 349.0
     - 0.6
   * - C
     - tt_025C_1v80
     - -90.9
     - 139.5
     - 373.6
     - -67.4
   * -
     - ss_100C_1v60
     - 471.8
     - 127.8
     - 549.3
     - -142.3
   * -
     - ff_n40C_1v95
     - -42.8
     - 149.2
     - 311.1
     - -18.2
   * - D
     - tt_025C_1v80
     - -80.0
     - 151.5
     - 346.6
     - -85.4
   * -
     - ss_100C_1v60
     - 562.6
     - 146.5
     - 521.0
     - -160.0
   * -
     - ff_n40C_1v95
     - -33.8
     - 146.4
     - 283.2
     - -33.7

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
     - 0.0217
     - 0.0221
     - 0.0379
   * - low
     - all
     - 0.0434
     - 0.0525
     - 0.0628
   * - low
     - A, B, C
     - 0.0363
     - 0.0392
     - 0.0548
   * - low
     - A, B, D
     - 0.0316
     - 0.0340
     - 0.0493
   * - low
     - A, C, D
     - 0.0268
     - 0.0287
     - 0.0437
   * - low
     - B, C, D
     - 0.0218
     - 0.0237
     - 0.0379
   * - high
     - none
     - 3.87
     - 13.9
     - 3.92
   * - high
     - all
     - 0.0179
     - 0.0150
     - 0.0300
   * - high
     - A, B, C
     - 10.8
     - 34.1
     - 10.1
   * - high
     - A, B, D
     - 8.89
     - 29.1
     - 8.43
   * - high
     - A, C, D
     - 6.65
     - 23.4
     - 6.46
   * - high
     - B, C, D
     - 3.91
     - 16.6
     - 3.92

The clock should be stopped in the sleep state, the CLK level whose worst state leaks less. A tie goes to CLK low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst, CLK low (nW)
     - Worst, CLK high (nW)
     - Sleep state
   * - tt_025C_1v80
     - 0.0434
     - 10.8
     - CLK low
   * - ss_100C_1v60
     - 0.0525
     - 34.1
     - CLK low
   * - ff_n40C_1v95
     - 0.0628
     - 10.1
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
     - 1.251
     - 1.018
     - 1.413
   * - X at the end, every input at 0 V (V)
     - 1.374
     - 1.201
     - 1.476
   * - Unity noise gain (V)
     - 0.776
     - 0.595
     - 0.869
