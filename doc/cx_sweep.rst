Neutralization capacitor sweep
==============================

Written by scripts/cx_sweep.tcl (``make cx-sweep``), which redraws and extracts the core for each value and runs ``signoff sim signoff/umbra_drive.toml`` at tt, slow, fast with no mismatch draw. The drawn values are Cx1 1.2 x 1.2 um and Cx2 2.6 x 2.6 um (cap_mim_m3_1, each side of the pair).

Cx1
---

Cx2 is held at its drawn value. Phase margin and crossover come from the Tian probe of stb, the overshoot from its closed-loop step.

.. list-table::
   :header-rows: 1

   * - Cx1 (um)
     - PM tt (deg)
     - PM slow
     - PM fast
     - Crossover tt (MHz)
     - Crossover slow
     - Crossover fast
     - Overshoot tt (%)
     - Overshoot slow
     - Overshoot fast
   * - 1.0 x 1.0
     - 50.9
     - 64.7
     - 54.9
     - 13.7
     - 6.53
     - 16.5
     - 17.7
     - 4.89
     - 15
   * - 1.2 x 1.2
     - 50.9
     - 64.7
     - 54.9
     - 13.7
     - 6.53
     - 16.5
     - 17.7
     - 4.9
     - 15
   * - 1.6 x 1.6
     - 50.8
     - 64.7
     - 54.9
     - 13.7
     - 6.53
     - 16.5
     - 17.8
     - 4.91
     - 15
   * - 2.2 x 2.2
     - 50.7
     - 64.6
     - 54.8
     - 13.7
     - 6.53
     - 16.5
     - 17.9
     - 4.95
     - 15.1
   * - 3.0 x 3.0
     - 50.5
     - 64.5
     - 54.6
     - 13.8
     - 6.54
     - 16.5
     - 18.1
     - 5
     - 15.3
   * - 6.0 x 6.0
     - 49.4
     - 64
     - 53.4
     - 13.8
     - 6.55
     - 16.6
     - 19.4
     - 5.37
     - 16.6

Cx2
---

Cx1 is held at its drawn value. Bandwidth and peaking come from ac_cl.

.. list-table::
   :header-rows: 1

   * - Cx2 (um)
     - Bandwidth tt (MHz)
     - Bandwidth slow
     - Bandwidth fast
     - Peaking tt (dB)
     - Peaking slow
     - Peaking fast
   * - 1.2 x 1.2
     - 24
     - 10.7
     - 29.6
     - 1.4
     - 0.00472
     - 1.01
   * - 1.75 x 1.75
     - 24
     - 10.7
     - 29.6
     - 1.42
     - 0.00645
     - 1.02
   * - 2.2 x 2.2
     - 24
     - 10.8
     - 29.6
     - 1.43
     - 0.00854
     - 1.03
   * - 2.6 x 2.6
     - 24
     - 10.8
     - 29.7
     - 1.45
     - 0.0111
     - 1.05
   * - 2.8 x 2.8
     - 24
     - 10.8
     - 29.7
     - 1.47
     - 0.0126
     - 1.06
   * - 4.0 x 4.0
     - 24.1
     - 10.9
     - 29.7
     - 1.55
     - 0.0267
     - 1.12
