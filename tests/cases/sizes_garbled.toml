# an unclosed table header and a value without a key

[sar_bit.clock_n
w = 1.0
= 0.35
