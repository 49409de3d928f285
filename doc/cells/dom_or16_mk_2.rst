.. written by python3 -m char dom_or8_mk_1 dom_or8_1 dom_or16_mk_2 dom_a21o_mk_1 dom_and4_mk_1

dom_or16_mk_2
=============

dom_or16_mk_2 is a footed domino cell with a modified keeper and drive strength 2. While CLK is low the foot is off and the dynamic node X is precharged high, so Z is low, and while CLK is high Z evaluates the function below.

Function
--------

.. code-block:: text

   Z = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15)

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
     - 0.85
     - 0.84
     - 0.86
   * - A1
     - input
     - 0.85
     - 0.84
     - 0.86
   * - A2
     - input
     - 0.85
     - 0.84
     - 0.86
   * - A3
     - input
     - 0.87
     - 0.86
     - 0.89
   * - A4
     - input
     - 0.87
     - 0.86
     - 0.89
   * - A5
     - input
     - 0.87
     - 0.86
     - 0.89
   * - A6
     - input
     - 0.85
     - 0.84
     - 0.86
   * - A7
     - input
     - 0.87
     - 0.86
     - 0.89
   * - A8
     - input
     - 0.87
     - 0.86
     - 0.89
   * - A9
     - input
     - 0.87
     - 0.86
     - 0.89
   * - A10
     - input
     - 0.85
     - 0.84
     - 0.86
   * - A11
     - input
     - 0.86
     - 0.85
     - 0.87
   * - A12
     - input
     - 0.85
     - 0.84
     - 0.86
   * - A13
     - input
     - 0.85
     - 0.84
     - 0.86
   * - A14
     - input
     - 0.85
     - 0.84
     - 0.86
   * - A15
     - input
     - 0.87
     - 0.86
     - 0.89
   * - CLK
     - input (clock)
     - 7.34
     - 7.21
     - 7.44
   * - Z
     - output
     -
     -
     -

Size and devices
----------------

The cell is 13.80 um wide (30 sites of 0.46 um) and 2.72 um high, an area of 37.536 um2. W is the total width of a device over all its fingers.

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
   * - MN_PDN_A8
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A9
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A10
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A11
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A12
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A13
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A14
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_PDN_A15
     - pdn
     - nfet_01v8
     - 0.65
     - 0.15
     - 1
   * - MN_FOOT
     - foot
     - nfet_01v8
     - 2.60
     - 0.15
     - 4
   * - MP_PRE
     - precharge
     - pfet_01v8_hvt
     - 0.84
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
     - 0.65
     - 0.15
     - 1

Timing and energy
-----------------

Delays, transitions and energy are given at a CLK slew of 0.1225 ns and a load of 0.0090 pF, which is index 3 of both axes of the 7 by 7 Liberty tables. Delays are taken from 50 % of CLK to 50 % of Z, and transitions from 20 % to 80 % of VDD. The evaluate arc is measured with A13 high at tt_025C_1v80, A11 high at ss_100C_1v60, A8 high at ff_n40C_1v95 and the precharge arc with every input high, the slowest input state of each. The fastest precharge, which bounds the hold margin of a flip-flop capturing Z, is measured with A0 high at tt_025C_1v80, A0 high at ss_100C_1v60, A8 high at ff_n40C_1v95.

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
     - 205.5
     - 322.7
     - 141.1
   * - Z rise transition
     - ps
     - 88.0
     - 128.9
     - 73.2
   * - CLK fall to Z fall (precharge)
     - ps
     - 512.3
     - 735.2
     - 406.4
   * - Z fall transition
     - ps
     - 99.1
     - 142.0
     - 84.5
   * - CLK fall to Z fall, fastest state
     - ps
     - 395.7
     - 575.2
     - 309.1
   * - Energy per cycle
     - fJ
     - 118.64
     - 95.39
     - 135.24
   * - Foot energy, on CLK's fall
     - fJ
     - 14.26
     - 12.40
     - 15.04
   * - Minimum CLK pulse width high
     - ps
     - 255.3
     - 391.5
     - 193.3
   * - Minimum CLK pulse width low
     - ps
     - 834.3
     - 964.7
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
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -46.9
     - 254.2
     - 382.4
     - -2.8
   * - A1
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -46.9
     - 254.2
     - 382.4
     - -2.8
   * - A2
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -46.9
     - 254.2
     - 382.4
     - -2.8
   * - A3
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -48.7
     - 254.2
     - 382.4
     - -2.8
   * - A4
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -48.7
     - 254.2
     - 382.4
     - -2.8
   * - A5
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -48.7
     - 254.2
     - 382.4
     - -2.8
   * - A6
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -46.9
     - 254.2
     - 382.4
     - -2.8
   * - A7
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -48.7
     - 254.2
     - 382.4
     - -2.8
   * - A8
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -48.7
     - 254.2
     - 382.4
     - -2.8
   * - A9
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -48.7
     - 254.2
     - 382.4
     - -2.8
   * - A10
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -46.9
     - 254.2
     - 382.4
     - -2.8
   * - A11
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -48.7
     - 254.2
     - 382.4
     - -2.8
   * - A12
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 568.8
     - -95.0
   * -
     - ff_n40C_1v95
     - -46.9
     - 254.2
     - 382.4
     - -2.8
   * - A13
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -46.9
     - 254.2
     - 382.4
     - -2.8
   * - A14
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -46.9
     - 254.2
     - 382.4
     - -2.8
   * - A15
     - tt_025C_1v80
     - -76.4
     - 245.6
     - 442.3
     - -47.2
   * -
     - ss_100C_1v60
     - -105.1
     - 216.7
     - 569.7
     - -93.2
   * -
     - ff_n40C_1v95
     - -48.7
     - 254.2
     - 382.4
     - -2.8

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
     - 0.0714
     - 0.0863
     - 0.0950
   * - low
     - A0
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A1
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A2
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A3
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A4
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A5
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A6
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A7
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A8
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A9
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A10
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A11
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A12
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A13
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A14
     - 0.119
     - 0.138
     - 0.151
   * - low
     - A15
     - 0.119
     - 0.138
     - 0.151
   * - low
     - all
     - 0.122
     - 0.142
     - 0.154
   * - high
     - none
     - 18.7
     - 74.6
     - 16.1
   * - high
     - A0
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A1
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A2
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A3
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A4
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A5
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A6
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A7
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A8
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A9
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A10
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A11
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A12
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A13
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A14
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - A15
     - 0.0166
     - 0.0208
     - 0.0295
   * - high
     - all
     - 0.0166
     - 0.0208
     - 0.0295

The clock should be stopped in the sleep state, the CLK level whose worst state leaks less. A tie goes to CLK low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst, CLK low (nW)
     - Worst, CLK high (nW)
     - Sleep state
   * - tt_025C_1v80
     - 0.122
     - 18.7
     - CLK low
   * - ss_100C_1v60
     - 0.142
     - 74.6
     - CLK low
   * - ff_n40C_1v95
     - 0.154
     - 16.1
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
     - 0.829
     - 0.761
     - 0.877
   * - Share of VDD (%)
     - 46.0
     - 47.6
     - 45.0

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
     - at least 0.450
     - every corner
   * - Leakage, CLK stopped low, worst state (nW)
     - at most 0.200
     - every corner
   * - Leakage, CLK stopped high, worst state (nW)
     - at most 90.0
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
     - 1.171
     - 0.926
     - 1.353
   * - X at the end, every input at 0 V (V)
     - 1.310
     - 1.114
     - 1.423
   * - Unity noise gain (V)
     - 0.626
     - 0.485
     - 0.686
