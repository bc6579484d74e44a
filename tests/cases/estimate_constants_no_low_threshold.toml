[standard]
constant = 0.45
