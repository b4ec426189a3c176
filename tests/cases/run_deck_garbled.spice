run_deck case with a figure that is not a number

* Give the run a circuit
Vsupply top 0 1
Rload top 0 1k

.control
set num_threads=1
op
echo "half_v = nan"
.endc

.end
