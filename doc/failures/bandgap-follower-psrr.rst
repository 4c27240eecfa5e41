vref ripple through the mirror node
===================================

The first cut of the follower output put 1.35 pF from drive to vss and read
2.1 to 2.4 mV of vref ripple for 100 mV of 1 MHz on VDD (33 to 34 dB), against
the 40 dB aimed at. The loop crosses over near 150 kHz, so it gives no
rejection at 1 MHz, and drive moves by whatever current VDD injects into it
divided by the reactance of Cc. The largest injection is the mirror: with
0.44 uA the diode Mpb has too little gm to hold dm one Vsg below VDD at 1 MHz,
so Mpa's Vsg ripples and the eight units multiply that into drive. A
capacitor from dm to VDD fixes dm to VDD at high frequency, and a larger Cc
lowers what is left.

A 600 fF dm capacitor with 3 pF of Cc reached 42 dB, but the mirror then took
3 to 4 us to pull dm down after pd release, the kick overshot vref to 1.36 V
at ss_cold and ready rose with vref 1.2% low at ss_hot.

Fix: Cc of 3.7 pF (50 um square) and 150 fF (10 um square) from dm to VDD,
with Mo lengthened to 4 um for a lower gds. The prototype decks read 41.4 to
42.3 dB at the five corners, and ready rose with vref within 0.2% after pd
release.
