Central cells beside the kit
============================

Written by ``python3 -m benches.comparison``; do not edit. The domino figures come from the sizing bench on
the netlists that ``signoff extract`` writes, at the drawn sizes (``make sizing``, which runs
``python3 -m benches.size CELL --drawn`` for each cell, at e1be3ab). The kit rows
come from ``python3 -m benches.anchors --build build --jobs 8`` at e1be3ab, on signoff's extraction
of the kit's own layouts.

Every input and CLK edge is a ramp of 100 ps from 20 to 80 %, and Z or X drives
5 fF. A domino delay is CLK rise to Z rise on its slowest path, and its precharge
delay is CLK fall to Z fall. Its energy is one input cycle of its most costly path (two clock periods of 3 ns,
one evaluating and one not), from VPWR, CLK and the inputs. The kit rows give the slowest rising and the slowest
falling input-to-X delay over every input, and the energy of one rise and fall of the first input from VPWR
and the inputs. Our leakage is the worst state at each CLK level, and the kit's is every input low, both at
ngspice's default gmin. The area of a domino cell is its width in sites times 0.46 by 2.72 um.

=============== ============= ============= ================= ============== ================= ================== ================ =================
cell            delay tt (ps) delay ss (ps) precharge tt (ps) energy tt (fJ) leak CLK low (pW) leak CLK high (pW) area um2 (sites) target
=============== ============= ============= ================= ============== ================= ================== ================ =================
dom_or8_mk_1    144           225           416               92.0           72.9              12200              26.28 (21)       140 ps, 21.27 um2
  kit or8_tree  225 / 809     340 / 1419                      69.1           50.8                                 21.27
dom_or8_1       137           215           419               84.1           66.4              39                 21.27 (17)       140 ps, 21.27 um2
  kit or8_tree  225 / 809     340 / 1419                      69.1           50.8                                 21.27
dom_or16_mk_2   178           280           350               128.1          122.0             18687              37.54 (30)       145 ps, 37.54 um2
  kit or16_tree 239 / 1118    365 / 1986                      74.3           95.6                                 37.54
dom_a21o_mk_1   159           253           358               71.1           40.2              7894               18.77 (15)       179 ps
  kit a21o_1    149 / 216     223 / 312                       44.0           12.7                                 7.51
dom_and4_mk_1   225           364           376               73.3           43.4              10841              18.77 (15)       225 ps
  kit and4_1    234 / 239     409 / 366                       38.4           9.2                                  8.76
=============== ============= ============= ================= ============== ================= ================== ================ =================

Targets not met
---------------

* dom_or8_mk_1_delay: CLK to Z 144.5 ps at tt, target 140 ps
* dom_or8_mk_1_area: 26.28 um2, target 21.27 um2
* dom_or16_mk_2_delay: CLK to Z 178.0 ps at tt, target 145 ps
* dom_and4_mk_1_delay: CLK to Z 225.2 ps at tt, target 225 ps
