standard = 0.45
low_threshold = 0.65
