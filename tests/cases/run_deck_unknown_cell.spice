run_deck case with a cell the netlist lacks

* Instantiate a cell that no file defines
Vsupply top 0 1
xmissing top 0 nocell

.control
set num_threads=1
op
echo "half_v = 0.5"
.endc

.end
