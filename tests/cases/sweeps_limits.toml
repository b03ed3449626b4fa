kind = "models"
kit = "nokit"

[[spec]]
name = "gain_mismatch"
figure = "open_loop.gain_db"
min = 55
unit = "dB"

[[spec]]
name = "window"
figure = "open_loop.gain_db"
min = 10
max = 20
unit = "dB"
