[standard]
constant 0.45

[low_threshold]
constant = 0.65
