* A cell's unit supply at its operating point with CLK and D at 0 and Q at 0, loaded as in the bench
*@ records 1

{{models}}
{{cells}}
.temp {{temp}}

vdut vpwr_unit 0 {{vdd}}
vload vpwr_load 0 {{vdd}}
xunit 0 0 0 0 vpwr_unit vpwr_unit q {{cell}}
xq_load1 0 q 0 0 vpwr_load vpwr_load q_load1_q {{cell}}
xq_load2 0 q 0 0 vpwr_load vpwr_load q_load2_q {{cell}}
xq_load3 0 q 0 0 vpwr_load vpwr_load q_load3_q {{cell}}
xq_load4 0 q 0 0 vpwr_load vpwr_load q_load4_q {{cell}}
.nodeset v(q)=0

.control
set num_threads=1
op
let p_unit = -{{vdd}}*i(vdut)
let q_level = v(q)
echo "NS p_unit=$&p_unit q=$&q_level"
.endc

.end
