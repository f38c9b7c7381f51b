* Charge into a capacitor on a rising and a falling step, for the engine's reader tests
*@ records 1
vin in 0 pulse(0 1.8 100p 10p 10p 9.9n 40n)
r1 in out 1k
c1 out 0 1p

* A fall window that ends before 20 ns closes before the capacitor has discharged.
.control
set num_threads=1
tran 2p 20n
meas tran q_rise integ i(vin) from=100p to=10.01n
meas tran q_fall integ i(vin) from=10.01n to={{fall_end_ns}}n
echo "NS q_rise=$&q_rise q_fall=$&q_fall"
.endc
.end
