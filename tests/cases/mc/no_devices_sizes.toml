[pull_down]
w = 0.50
l = 0.15
