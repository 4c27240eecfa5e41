Bandgap mismatch
================

``make bandgap-mismatch`` runs the bandgap with its bias over 30 fixed seeds
(1 to 30) at 27 C, -40 C and 125 C, and scales each sample by the mean over
its own value at 27 C, as the one-temperature trim does.

.. list-table::
   :header-rows: 1

   * - figure
     - result
   * - mean vref at 27 C
     - 1.19986 V
   * - sigma(vref) / mean at 27 C
     - 0.514%
   * - residual after the 27 C correction, -40 C
     - 0.106% (3.02 mV at VDD)
   * - residual after the 27 C correction, 125 C
     - 0.164% (4.67 mV at VDD)

Run: ``make bandgap-mismatch`` on the second bandgap (72 and 72 HBT units,
8 to 1 mirror of 20 um2 units, divider and PTAT resistors 1 um wide),
2026-12-25. Variants run the same way on copies of the netlist, not kept:

.. list-table::
   :header-rows: 1

   * - variant
     - sigma(vref)
     - residual at 125 C
   * - resistors 0.5 um wide
     - 0.555%
     - 0.171%
   * - mirror at four times its area, resistors 0.5 um wide
     - 0.494%
     - 0.165%
   * - PTAT resistors 2 um wide, divider 0.5 um wide
     - 0.538%
     - 0.162%
   * - divider 2 um wide, PTAT resistors 0.5 um wide
     - 0.521%
     - 0.171%
   * - mirror at four times its area, resistors 1 um wide
     - 0.450%
     - 0.158%

From these, the HBT arrays give about 0.39% of the spread, the mirror about
0.29%, the divider about 0.22% and the PTAT resistors about 0.16% (with the
0.5 um resistors). The trim at 27 C removes all but the residual, which is
what the trimmed trip point sees. The larger mirror was not kept, because
its gates slowed the bandgap's start-up and settling (design review, R28).

The first cut of the bandgap (16 and 384 units, area ratio 24) gave 0.333%
and residuals of 0.080% and 0.156% in the same run.
