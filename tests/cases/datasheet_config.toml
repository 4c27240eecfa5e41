kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vcore = 1.2}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vcore = 1.08}

[[spec]]
name = "trip_trimmed"
figure = "trip.trimmed_v"
min = 2.80725
max = 2.89275
unit = "V"
samples = 3
about = "falling trip point after the 27 C trim"

[[spec]]
name = "trip_untrimmed"
figure = "trip.untrimmed_v"
min = 2.7075
max = 2.9925
unit = "V"
samples = 3
about = "falling trip point with trim code 0000"

[[spec]]
name = "ripple_shift"
figure = "ripple.shift_mv"
min = -10
max = 10
unit = "mV"
stretch = true
about = "shift of the falling trip point under ripple"

[[spec]]
name = "reset_held"
figure = "ramp.reset_max_v"
max = 0.12
unit = "V"
at = {tramp = ["10u", "100u"]}
about = "highest rst_n on 10 us and 100 us ramps"

[[spec]]
name = "startup_bandgap"
figure = "startup.bandgap_us"
max = 25
unit = "us"
about = "bandgap start-up"

[[spec]]
name = "loop_stability"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"
about = "worst phase margin"

[[spec]]
name = "model_agreement"
figure = "model.trip_error_mv"
min = -10
max = 10
unit = "mV"
about = "model minus transistors"

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
corners = ["tt"]
reason = "logic simulation"
about = "self-checking bench"

[[bench]]
name = "trip"
command = "tclsh benches/trip.tcl"
cell = ["bandgap", "bias", "sense_core", "level_shifter"]

[[bench]]
name = "ripple"
deck = "benches/ripple.sp"
cell = ["bandgap", "bias", "sense_core", "level_shifter"]

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
cell = ["bandgap", "bias", "sense_core", "level_shifter"]

[[bench]]
name = "startup"
deck = "benches/startup.sp"
cell = ["bandgap", "bias", "sense_core", "level_shifter"]

[[bench]]
name = "loop"
deck = "benches/loop.sp"
cell = ["bandgap", "bias"]

[[bench]]
name = "model"
command = "tclsh benches/model.tcl"
cell = ["bandgap", "bias", "sense_core", "level_shifter"]

[[bench]]
name = "sequencer"
command = "tclsh benches/sequencer.tcl"
no_corners = "a logic simulation"
