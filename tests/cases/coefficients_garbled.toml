# A coefficient file whose c2 is text and whose figures table is missing.
[loop]
c1 = 0.86
c2 = "0.99"
g = 0.02
d = 0.4
b = 1.4
a1 = 1
a2 = 1

[design]
osr = 16
bits = 3
sample_rate_hz = 2e7
delay_ts = 0.1
pole_hz = 6e7
