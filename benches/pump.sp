pump stub
vdd vdd 0 {vdd}
r1 vdd 0 1k
.control
set num_threads=1
run
echo "mismatch_pct = 1"
.endc
.op
.end
