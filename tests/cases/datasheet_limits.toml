# A made-up sign-off configuration for tests/test_datasheet.py: a few rows of the specification's
# kinds (at least, at most, a count, a stretch row, a row the run did not measure, the model's
# agreement read on the mixer runs) and the two project rows in mode EQ low.
[[spec]]
name = "hr3"
figure = "mixer.hr3_db"
min = 35
unit = "dB"
about = "3rd harmonic rejection"

[[spec]]
name = "hr5"
figure = "mixer.hr5_db"
min = 35
unit = "dB"
about = "5th harmonic rejection"

[[spec]]
name = "hr_mismatch"
figure = "mixer.hr_min_db"
min = 28
unit = "dB"
about = "Lowest HR over the mismatch run"
samples = 3

[[spec]]
name = "power"
figure = "mixer.power_mw"
max = 20
unit = "mW"
about = "Supply power"

[[spec]]
name = "seq_bench"
figure = "seq_rtl.failures"
max = 0
about = "Sequencer bench failures"

[[spec]]
name = "nf_dsb"
figure = "model.nf_dsb_db"
max = 12
unit = "dB"
about = "DSB noise figure, model"

[[spec]]
name = "model_agreement"
figure = "mixer.model_hr3_err_db"
max = 3
unit = "dB"
about = "Model HR3 against the transistors of the mixer run itself"
at = { fc = [100e6, 400e6] }

[[spec]]
name = "eqlow_hr"
figure = "mixer.hr_min_db"
min = 35
unit = "dB"
about = "Mode EQ low: lower of 3rd and 5th rejection"
at = { fc = [100e6, 400e6], eq = [0] }
corners = ["tt"]
reason = "a mode beyond the specification"

[[spec]]
name = "eqlow_gain"
figure = "mixer.gain_db"
min = 3
unit = "dB"
about = "Mode EQ low: conversion gain"
at = { fc = [100e6, 400e6], eq = [0] }
corners = ["tt"]
reason = "a mode beyond the specification"
