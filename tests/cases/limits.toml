[[spec]]
name = "gain_max"
figure = "gain.max_db"
min = 12
unit = "dB"

[[spec]]
name = "vce"
figure = "vce.max_v"
max = 1.5
unit = "V"

[[spec]]
name = "law"
figure = "gain.law_error_db"
max = 1.5
unit = "dB"

[[spec]]
name = "model"
figure = "model.x"
max = 1
