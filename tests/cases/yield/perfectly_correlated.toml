# Three stages that move together, delays in ps. The correlations are those
# that a sample correlation of perfectly correlated stages gives, one unit in
# the last place above 1.
correlation = [
    [1.0, 1.0000000000000002, 1.0000000000000002],
    [1.0000000000000002, 1.0, 1.0000000000000002],
    [1.0000000000000002, 1.0000000000000002, 1.0],
]

[[stage]]
name  = "stage_1"
mean  = 100.0
sigma = 4.0

[[stage]]
name  = "stage_2"
mean  = 104.0
sigma = 2.0

[[stage]]
name  = "stage_3"
mean  = 98.0
sigma = 6.0
