run_deck case with a measure that never crosses

* Halve a step that never reaches 1 V at the midpoint
Vsupply top 0 pulse(0 1 0 1n 1n 5n 10n)
Rupper top half 1k
Rlower half 0 1k

.control
set num_threads=1
tran 0.1n 20n
meas tran cross_ns when v(half)=0.9
echo "half_v = 0.5"
.endc

.end
