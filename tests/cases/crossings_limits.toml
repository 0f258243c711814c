# Limits in small, for tests/test_crossings.py: a min and a max row of each kind, and rows the crossings leave out
kind = "models"

[[spec]]
name = "s21"
figure = "sp.s21_db"
min = 11
unit = "dB"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 4.0
unit = "dB"

[[spec]]
name = "power"
figure = "power.pdc_mw"
max = 13
unit = "mW"
corners = ["tt"]

[[spec]]
name = "loop_pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "gain_m19"
figure = "large.gain_delta_db"
max = 1.0
unit = "dB"

[[spec]]
name = "nf_stretch"
figure = "noise.nf_db"
max = 3.0
unit = "dB"
stretch = true

[[spec]]
name = "s21_mismatch"
figure = "sp.s21_db"
min = 11
unit = "dB"
samples = 20
