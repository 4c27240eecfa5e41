ready with vref 21% low on a slow ramp
======================================

With the follower output, the core current alone was taken as the sign that
vref is valid. On a 100 us ramp from 0 V at tt, ready rose at VDD = 1.95 V
with vref 21% low (startup bench, ramp_100us case): drive was against VDD,
the loop was open, and the core still carried more than the 60% threshold
because Vbe is small and the core current changes slowly while its base is
held low. The review of the second architecture found the same at ss_hot and
ff_hot in falling supplies, where ready stayed high while vtap had passed
vref between 0.9 and 1.5 V.

Fix: a replica of one Mpa unit (Mhr) feeds a replica of Mo at ten times its
current density (Mhf) on vref, so its drain sits about 0.2 V above drive. Its
current, mirrored by Mhm, is compared with 60% of a unit (Mhk); while Mhr is
in triode, hq falls and clears the delay. A first sizing (Mhf 0.5 um by
4 um, threshold 50%) let ready fall only at 2.26 to 2.41 V with vref 1.8 to
5% low; the chosen one (0.5 um by 6 um, 60%) drops ready at 2.41 to 2.57 V
with vref within 0.5%, and raises it again at 2.44 to 2.60 V within 0.3%, in
prototype runs falling from 3.6 V to 2.0 V at 6 mV/us. The startup bench's
100 us ramp then reads 0.16% at tt.
