* a transient far longer than any test waits, to be ended by a signal
*@ records 1
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p

* Nothing is kept before the last microsecond, so the run does not grow in memory.
.control
set num_threads=1
tran 1p 1m 0.999m
echo "NS done=1"
.endc
.end
