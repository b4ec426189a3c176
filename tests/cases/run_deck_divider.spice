run_deck case with one figure

* Halve the supply
Vsupply top 0 1
Rupper top half 1k
Rlower half 0 1k

.control
set num_threads=1
op
let half_v = v(half)
echo "half_v = $&half_v"
.endc

.end
