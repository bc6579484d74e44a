[standard]
constant = 12.0

[low_threshold]
constant = 0.65
