# tests/cases/loop_proof_step.toml  A step section of the loop proof record, for tests
# Made from the model's own answer at tt (kaitune.loopstep.model_error with the tt loop of
# kaitune.proof.model_loop, an offset of -37 ps and a tail of 4 ps), not from a simulation.

[tt.step]
advance_ps = 100
step_us    = 1.22323
area_ratio = 1.0
time_ns    = [-266.5667, -259.9000, -253.2333, -246.5667, -239.9000, -233.2333, -226.5667, -219.9000, -213.2333, -206.5667, -199.9000, -193.2333, -186.5667, -179.9000, -173.2333, -166.5667, -159.9000, -153.2333, -146.5667, -139.9000, -133.2333, -126.5667, -119.9000, -113.2333, -106.5667, -99.9000, -93.2333, -86.5667, -79.9000, -73.2333, -66.5667, -59.9000, -53.2333, -46.5667, -39.9000, -33.2333, -26.5667, -19.9000, -13.2333, -6.5667, 0.0000, 6.6667, 13.3333, 20.0000, 26.6667, 33.3333, 40.0000, 46.6667, 53.3333, 60.0000, 66.6667, 73.3333, 80.0000, 86.6667, 93.3333, 100.0000, 106.6667, 113.3333, 120.0000, 126.6667, 133.3333, 140.0000, 146.6667, 153.3333, 160.0000, 166.6667, 173.3333, 180.0000, 186.6667, 193.3333, 200.0000, 206.6667, 213.3333, 220.0000, 226.6667, 233.3333, 240.0000, 246.6667, 253.3333, 260.0000, 266.6667, 273.3333, 280.0000, 286.6667, 293.3333, 300.0000, 306.6667, 313.3333, 320.0000, 326.6667, 333.3333, 340.0000, 346.6667, 353.3333, 360.0000, 366.6667, 373.3333, 380.0000, 386.6667, 393.3333, 400.0000, 406.6667, 413.3333, 420.0000, 426.6667, 433.3333, 440.0000, 446.6667]
error_ps   = [-9.684, -10.966, -12.187, -13.351, -14.460, -15.518, -16.526, -17.486, -18.401, -19.274, -20.105, -20.898, -21.653, -22.373, -23.059, -23.713, -24.337, -24.931, -25.497, -26.037, -26.551, -27.041, -27.508, -27.954, -28.378, -28.782, -29.168, -29.535, -29.885, -30.219, -30.537, -30.840, -31.129, -31.405, -31.667, -31.917, -32.156, -32.383, -32.600, -32.806, 67.000, 61.767, 50.642, 37.565, 24.515, 12.421, 1.656, -7.696, -15.690, -22.445, -28.102, -32.801, -36.674, -39.841, -42.407, -44.463, -46.090, -47.354, -48.313, -49.018, -49.511, -49.828, -49.998, -50.049, -50.001, -49.874, -49.682, -49.440, -49.158, -48.845, -48.510, -48.158, -47.796, -47.427, -47.055, -46.684, -46.316, -45.952, -45.595, -45.246, -44.905, -44.573, -44.251, -43.940, -43.639, -43.348, -43.069, -42.799, -42.540, -42.291, -42.053, -41.824, -41.605, -41.395, -41.194, -41.001, -40.817, -40.641, -40.473, -40.313, -40.159, -40.013, -39.873, -39.739, -39.612, -39.490, -39.374, -39.264]
