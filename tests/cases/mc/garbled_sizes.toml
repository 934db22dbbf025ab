# a size table with a broken entry
[pull_down]
devices = ["MNXL", "MNXR"
w = 0.50
