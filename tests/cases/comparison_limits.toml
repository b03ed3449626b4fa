kind = "models"

[[spec]]
name = "calibration_residual"
figure = "positions.calibration_residual_mv"
max = 0.78
samples = 12

[[spec]]
name = "twice"
figure = "a.b"
max = 1
samples = 30
