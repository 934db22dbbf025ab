# two entries of a mirrored pair, for the size-table tests

[cross_n]
devices = ["MNXL", "MNXR"]
w = 0.50
l = 0.15
w_range = [0.40, 0.60]


# fixed by the floorplan
[out_p]
devices = ["MPOL"]
w = 0.70  # widest the row takes
l = 0.15
w_range = [0.70, 0.70]
l_range = [0.15, 0.15]
