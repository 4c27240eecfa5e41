ready ahead of vref at the hot corners
======================================

In the first prototype of the second bandgap the kick released at a third
of the core current and Cd was charged by a copy of the PTAT core current.
After pd release ready rose with vref 3.7% low at ss_hot and 2.3% low at
ff_hot. At 125 C the kick ends with vref near 0.93 V, and the loop then takes
the rest of the way with a time constant of 1.5 to 2 us, while the PTAT
charging current makes the delay shortest exactly there.

Fix: the kick threshold is raised to 59 to 71% of the core current (Mkn
3 um by 22 um), which ends the kick closer to the final vref, and Cd is
24 um square. ready then rose 5 to 10 us after release with vref within 0.6%
at every corner in the prototype runs.

A stronger kick (Msu 1 um by 10 um) was tried as well; it overshot vref by
1.2 to 1.4% at ready and was dropped.
