Reset released after power-down inside the hysteresis band
==========================================================

The cycle bench releases pd with VDD held in the middle of the hysteresis
band (2.859 V at ff_hot), where rst_n must stay low. At ff_hot rst_n rose
for 21 ns at 256.13 us. ready had risen 6.1 us after the release, with vref
at 1.1803 V, 0.95% below its final 1.1916 V, so the rising trip point sat
27 mV low, level with VDD, and the comparator let a glitch through as vref
kept rising. At 3.6 V the same corner had 0.29% left at ready, which is why
the startup deck did not show it.

At 2.86 V and ff_hot the core current passes its check 3.4 us after the
release, and the delay node reaches the delay inverter's threshold 2.6 us
later, while vref settles on the loop's time constant of about 1 us.

Fix: Mch, which charges the delay capacitor, is 8 um long instead of 5 um,
so the delay is 1.6 times longer. vref is 0.07% low at ready in this
case, rst_n stays below 21 uV through the band, and the wake-up at ss_cold
grew from 19.5 us to 22.5 us against the 25 us limit.
