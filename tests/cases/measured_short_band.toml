# measured figures with one falling band at tt, for tests/test_size.py

[tt]
bands = [[0.532, 0.945], [0.729, 1.133], [0.896, 1.300], [1.451, 1.043],
         [1.176, 1.590], [1.298, 1.719], [1.412, 1.840], [1.518, 1.953]]
iup   = [50.31, 50.18, 49.18]
idn   = [50.36, 50.18, 49.18]

[slow_hot]
bands = [[0.442, 0.761], [0.594, 0.907], [0.724, 1.037], [0.838, 1.153],
         [0.942, 1.259], [1.039, 1.353], [1.126, 1.437], [1.206, 1.511]]
iup   = [48.75, 48.56, 42.36]
idn   = [48.72, 48.56, 42.30]

[fast_cold]
bands = [[0.665, 1.212], [0.910, 1.444], [1.117, 1.651], [1.299, 1.838],
         [1.465, 2.012], [1.616, 2.173], [1.758, 2.324], [1.890, 2.466]]
iup   = [51.88, 51.76, 50.99]
idn   = [51.99, 51.79, 51.00]

[fast_hot]
bands = [[0.821, 1.305], [1.025, 1.506], [1.200, 1.686], [1.355, 1.850],
         [1.497, 2.000], [1.627, 2.139], [1.749, 2.270], [1.861, 2.393]]
iup   = [52.34, 52.19, 51.55]
idn   = [52.56, 52.22, 51.57]

# Icp at the crossings of transistor and passive corners, from the review of the
# charge pump (capacitance-only extraction): lowest with ff and wcs at 1.08 V and
# 125 C, highest with ss and bcs at 1.32 V
[crossings]
icp = [34.8, 66.8]
