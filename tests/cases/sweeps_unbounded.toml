[[spec]]
name = "gain_mismatch"
figure = "open_loop.gain_db"
unit = "dB"
