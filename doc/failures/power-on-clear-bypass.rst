Power-on clear bypassed through M11's well
==========================================

The level shifter's power-on clear charged C1 through R1 from vcore, and M11
emptied C1 when vcore dropped. M11 had its body on the clear node, so its
drain junction to vcore was forward-biased while vcore rose and charged clear
to about 0.38 V within 1 us. Any ramp slower than R1 times C1 also charged C1
along with the rail, so the clear depended on time and not on the level of
vcore. The vcore_ramp bench (VDD up, vcore from 0 V) read these releases,
where the 1 ms figure means that rst_n followed vcore from the start:

.. list-table::
   :header-rows: 1

   * - corner
     - 10 us ramp
     - 1 ms ramp
   * - tt
     - 0.61 V
     - 0.03 V
   * - ss_cold
     - 0.92 V
     - 0.32 V
   * - ss_hot
     - 0.63 V
     - 0.00 V
   * - ff_cold
     - 0.50 V
     - 0.13 V
   * - ff_hot
     - 0.38 V
     - 0.00 V

Fix: M11's body is on vcore. A level detector now starts the delay. The hv
NMOS M9, gate on vcore, pulls the node under low against R2 once vcore passes
its threshold, and the inverted node over then opens M8, so the detector snaps
and draws no current afterwards. M9 runs near its zero-temperature-coefficient
current density, which keeps the threshold within 0.82 to 0.90 V over the
corners. R1 now charges C1 from over, and M23 holds C1 empty while under is
high, so rst_n rises 1 to 2 us after the threshold. C1 was reduced to 1.1 pF
because the delay no longer has to cover the ramp. The same bench now reads:

.. list-table::
   :header-rows: 1

   * - corner
     - 10 us ramp
     - 1 ms ramp
   * - tt
     - 1.063 V
     - 0.847 V
   * - ss_cold
     - 1.080 V
     - 0.877 V
   * - ss_hot
     - 1.080 V
     - 0.861 V
   * - ff_cold
     - 0.997 V
     - 0.822 V
   * - ff_hot
     - 1.060 V
     - 0.903 V

Eight mismatch samples at tt, ss_cold and ff_hot moved the 1 ms figure with a
sigma of 8 to 20 mV. The detector re-arms only once vcore has nearly
collapsed. In a dip of 20 us, vcore must fall to 0.4 V (0.2 V at ss_cold),
and a dip to 0.6 V is not reported.
