# Four nearly balanced stages with unequal correlations, delays in ps. The
# correlation falls off with the distance between stages, unevenly, so that
# the fold's update against every remaining stage matters.
correlation = [
    [1.0, 0.6, 0.3, 0.1],
    [0.6, 1.0, 0.5, 0.2],
    [0.3, 0.5, 1.0, 0.4],
    [0.1, 0.2, 0.4, 1.0],
]

[[stage]]
name  = "stage_1"
mean  = 100.0
sigma = 4.0

[[stage]]
name  = "stage_2"
mean  = 101.0
sigma = 5.0

[[stage]]
name  = "stage_3"
mean  = 99.5
sigma = 3.0

[[stage]]
name  = "stage_4"
mean  = 100.5
sigma = 4.5
