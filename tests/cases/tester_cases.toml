# Model parameter sets and measurements for the tester bench (benches/logic_bench.py tester).
# The three sets span the ring's range over corners and codes, about 100 MHz (slow, code 0)
# to 300 MHz (fast, code 31), with the model's f = (ibase + code * ilsb + ivdd) / (14 * qstage).
# They are test inputs chosen for that span, not fitted figures of the transistors.
#
# Each measurement is [code, window, reference period in ns, test]. A 25 ns reference is the
# slowest that the logic allows at 300 MHz (rclk at most a quarter of the reference). The long
# windows run where the ring period is a whole number of picoseconds, so that a model which
# rounds its delays to 1 ps stays well within the check's one count.

[[set]]
name = "slow"
ibase_ua = 12.0
ilsb_ua = 0.45
ivdd_ua = 2.0
qstage_fc = 10.0
latency_ns = 1.2
measure = [
    [0, 65535, 25.0, 1],
    [31, 257, 25.0, 1],
    [9, 0, 20.0, 1],
    [17, 4093, 10.0, 1],
    [17, 1000, 20.0, 0],
]

[[set]]
name = "typical"
ibase_ua = 13.6
ilsb_ua = 0.42
ivdd_ua = 2.5
qstage_fc = 10.0
latency_ns = 0.9
measure = [
    [16, 1, 20.0, 1],
    [16, 64, 20.0, 1],
    [16, 3001, 20.0, 1],
    [5, 5000, 25.0, 1],
    [26, 777, 12.5, 1],
]

[[set]]
name = "fast"
ibase_ua = 19.4
ilsb_ua = 0.63
ivdd_ua = 3.0
qstage_fc = 10.0
latency_ns = 0.7
measure = [
    [31, 2000, 25.0, 1],
    [31, 40, 25.0, 1],
    [0, 500, 20.0, 1],
    [22, 2345, 10.0, 1],
    [22, 300, 25.0, 0],
]
