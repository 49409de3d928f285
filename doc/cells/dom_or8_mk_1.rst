.. written by python3 -m char dom_or8_mk_1 dom_or8_1

dom_or8_mk_1
============

dom_or8_mk_1 is a footed domino cell with a modified keeper and drive strength 1. While CLK is low the foot is off and the dynamic node X is precharged high, so Z is low, and while CLK is high Z evaluates the function below.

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
     - 0.71
     - 0.70
     - 0.71
   * - A1
     - input
     - 0.72
     - 0.72
     - 0.73
   * - A2
     - input
     - 0.71
     - 0.70
     - 0.71
   * - A3
     - input
     - 0.73
     - 0.73
     - 0.74
   * - A4
     - input
     - 0.73
     - 0.73
     - 0.74
   * - A5
     - input
     - 0.73
     - 0.73
     - 0.74
   * - A6
     - input
     - 0.71
     - 0.70
     - 0.71
   * - A7
     - input
     - 0.73
     - 0.73
     - 0.74
   * - CLK
     - input (clock)
     - 4.17
     - 4.10
     - 4.22
   * - Z
     - output
     -
     -
     -

Size and devices
----------------

The cell is 9.20 um wide (20 sites of 0.46 um) and 2.72 um high, an area of 25.024 um2. W is the total width of a device over all its fingers.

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
     - 0.42
     - 0.15
     - 1
   * - MN_PDN_A1
     - pdn
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - MN_PDN_A2
     - pdn
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - MN_PDN_A3
     - pdn
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - MN_PDN_A4
     - pdn
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - MN_PDN_A5
     - pdn
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - MN_PDN_A6
     - pdn
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - MN_PDN_A7
     - pdn
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - MN_FOOT
     - foot
     - nfet_01v8
     - 0.84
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
     - 1.00
     - 0.15
     - 1
   * - MN_INV
     - inverter
     - nfet_01v8
     - 0.42
     - 0.15
     - 1

Timing and energy
-----------------

Delays, transitions and energy are given at a CLK slew of 0.1225 ns and a load of 0.0090 pF, which is index 3 of both axes of the 7 by 7 Liberty tables. Delays are taken from 50 % of CLK to 50 % of Z, and transitions from 20 % to 80 % of VDD. The evaluate arc is measured with A3 high and the precharge arc with every input high, the slowest input state of each. The fastest precharge, which bounds the hold margin of a flip-flop capturing Z, is measured with A0 high at tt_025C_1v80, A0 high at ss_100C_1v60, A7 high at ff_n40C_1v95.

Energy per cycle is the internal energy of one evaluate and one precharge with Z switching (rise_energy plus fall_energy). Leakage and the energy that charges the load are not included. After an evaluation that leaves Z low the foot node is discharged, and the first input to rise in the precharge charges it again. That foot energy is added to every entry of CLK's fall_power. CLK must stay high until Z has crossed 90 % of VDD, and low until X is precharged after an evaluation with every input high. Both pulse widths are found with the fastest CLK edge (0.01 ns) at the same load.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - CLK rise to Z rise (evaluate)
     - ps
     - 291.2
     - 471.5
     - 205.9
   * - Z rise transition
     - ps
     - 157.7
     - 229.8
     - 133.0
   * - CLK fall to Z fall (precharge)
     - ps
     - 496.1
     - 803.6
     - 355.6
   * - Z fall transition
     - ps
     - 129.0
     - 211.3
     - 94.5
   * - CLK fall to Z fall, fastest state
     - ps
     - 427.6
     - 698.8
     - 304.8
   * - Energy per cycle
     - fJ
     - 69.71
     - 55.15
     - 79.68
   * - Foot energy, on CLK's fall
     - fJ
     - 4.88
     - 4.20
     - 5.09
   * - Minimum CLK pulse width high
     - ps
     - 395.9
     - 613.3
     - 308.2
   * - Minimum CLK pulse width low
     - ps
     - 486.2
     - 819.7
     - 333.7

Setup and hold
--------------

Each value is in ps and is the largest of its 2 by 2 table, over CLK and data slews of 0.01 and 0.5 ns, at the same load. A negative setup lets the input change after CLK rises, and a negative hold lets it change before the CLK edge.

- Setup, data falls: how long before CLK rises an input may fall without Z rising past 10 % of VDD.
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
     - -106.6
     - 220.1
     - 466.5
     - -72.0
   * -
     - ss_100C_1v60
     - -146.4
     - 183.1
     - 683.3
     - -128.8
   * -
     - ff_n40C_1v95
     - -72.8
     - 231.1
     - 381.4
     - -45.0
   * - A1
     - tt_025C_1v80
     - -106.6
     - 220.1
     - 466.5
     - -72.0
   * -
     - ss_100C_1v60
     - -146.4
     - 183.1
     - 683.3
     - -128.8
   * -
     - ff_n40C_1v95
     - -72.8
     - 231.1
     - 381.4
     - -45.0
   * - A2
     - tt_025C_1v80
     - -106.6
     - 220.1
     - 466.5
     - -72.0
   * -
     - ss_100C_1v60
     - -146.4
     - 183.1
     - 683.3
     - -128.8
   * -
     - ff_n40C_1v95
     - -72.8
     - 231.1
     - 381.4
     - -45.0
   * - A3
     - tt_025C_1v80
     - -106.6
     - 220.1
     - 466.5
     - -72.0
   * -
     - ss_100C_1v60
     - -146.4
     - 183.1
     - 683.3
     - -128.8
   * -
     - ff_n40C_1v95
     - -72.8
     - 231.1
     - 381.4
     - -45.0
   * - A4
     - tt_025C_1v80
     - -106.6
     - 220.1
     - 466.5
     - -72.0
   * -
     - ss_100C_1v60
     - -146.4
     - 183.1
     - 683.3
     - -128.8
   * -
     - ff_n40C_1v95
     - -72.8
     - 231.1
     - 381.4
     - -45.0
   * - A5
     - tt_025C_1v80
     - -106.6
     - 220.1
     - 466.5
     - -72.0
   * -
     - ss_100C_1v60
     - -146.4
     - 183.1
     - 683.3
     - -128.8
   * -
     - ff_n40C_1v95
     - -72.8
     - 231.1
     - 381.4
     - -45.0
   * - A6
     - tt_025C_1v80
     - -106.6
     - 220.1
     - 466.5
     - -72.0
   * -
     - ss_100C_1v60
     - -146.4
     - 183.1
     - 683.3
     - -128.8
   * -
     - ff_n40C_1v95
     - -72.8
     - 231.1
     - 381.4
     - -45.0
   * - A7
     - tt_025C_1v80
     - -106.6
     - 220.1
     - 466.5
     - -72.0
   * -
     - ss_100C_1v60
     - -146.4
     - 183.1
     - 683.3
     - -128.8
   * -
     - ff_n40C_1v95
     - -72.8
     - 231.1
     - 381.4
     - -45.0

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
     - 0.0386
     - 0.0414
     - 0.0513
   * - low
     - A0
     - 0.0623
     - 0.0682
     - 0.0793
   * - low
     - A1
     - 0.0623
     - 0.0682
     - 0.0793
   * - low
     - A2
     - 0.0623
     - 0.0682
     - 0.0793
   * - low
     - A3
     - 0.0623
     - 0.0682
     - 0.0793
   * - low
     - A4
     - 0.0623
     - 0.0682
     - 0.0793
   * - low
     - A5
     - 0.0623
     - 0.0682
     - 0.0793
   * - low
     - A6
     - 0.0623
     - 0.0682
     - 0.0793
   * - low
     - A7
     - 0.0623
     - 0.0682
     - 0.0793
   * - low
     - all
     - 0.0633
     - 0.0692
     - 0.0802
   * - high
     - none
     - 5.97
     - 16.5
     - 5.51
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
     - 0.0633
     - 5.97
     - CLK low
   * - ss_100C_1v60
     - 0.0692
     - 16.5
     - CLK low
   * - ff_n40C_1v95
     - 0.0802
     - 5.51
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
     - 0.820
     - 0.769
     - 0.861
   * - Share of VDD (%)
     - 45.6
     - 48.0
     - 44.2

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
     - at most 0.150
     - every corner
   * - Leakage, CLK stopped high, worst state (nW)
     - at most 25.0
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
     - 1.220
     - 1.024
     - 1.384
   * - X at the end, every input at 0 V (V)
     - 1.329
     - 1.158
     - 1.438
   * - Unity noise gain (V)
     - 0.704
     - 0.582
     - 0.767

Modified keeper against the conventional one
--------------------------------------------

The modified keeper's series nfet stops conducting once X is within a threshold of VDD, so while CLK is high and the PDN is off X rests near VDD minus that threshold. The output inverter's pfet is then partly on. The table gives that resting level (every input low), the inverter's own leakage there (its devices copied from the extracted netlist, with X driven at the resting level) and the noise margin, beside dom_or8_1, which has a conventional keeper and the same function.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Cell
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - X at rest (V)
     - dom_or8_mk_1
     - 1.329
     - 1.158
     - 1.438
   * - X at rest (V)
     - dom_or8_1
     - 1.800
     - 1.600
     - 1.950
   * - Inverter leakage at rest (nW)
     - dom_or8_mk_1
     - 5.94
     - 16.4
     - 5.48
   * - Inverter leakage at rest (nW)
     - dom_or8_1
     - 0.00595
     - 0.00642
     - 0.0132
   * - Unity noise gain (V)
     - dom_or8_mk_1
     - 0.704
     - 0.582
     - 0.767
   * - Unity noise gain (V)
     - dom_or8_1
     - 0.881
     - 0.868
     - 0.872
