Trip bench stops where its trim pins fall at the end of the run
===============================================================

In a sign-off run on commit 69c83d7 the trip bench stopped at ss_cold,
mismatch sample 9, with 'timestep too small' naming the bandgap's first HBT
unit, 15 ns before the end of its at-temperature run. That sample took code
1111, and the pins of the code followed VDD from the code switch up to the
run's last point and fell to 0 V in the following 10 ns, so all four pins
switched the tap mux at once just before the run ended. vtap moved 0.18 mV in
3 ns there.

Fix: the pins are held 1 us past the end of the run, so no pin moves after
the trimmed trip points are taken. The ten samples at ss_cold then finished
(`signoff sim signoff/taut_rail.toml trip --corner ss_cold --samples 10`),
the trimmed trip point 2.8436 to 2.8661 V.
