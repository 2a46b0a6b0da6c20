# Four unequal independent stages, delays in ps.
correlation = [
    [1.0, 0.0, 0.0, 0.0],
    [0.0, 1.0, 0.0, 0.0],
    [0.0, 0.0, 1.0, 0.0],
    [0.0, 0.0, 0.0, 1.0],
]

[[stage]]
name  = "stage_1"
mean  = 100.0
sigma = 4.0

[[stage]]
name  = "stage_2"
mean  = 102.0
sigma = 3.0

[[stage]]
name  = "stage_3"
mean  = 99.0
sigma = 5.0

[[stage]]
name  = "stage_4"
mean  = 101.0
sigma = 3.5
