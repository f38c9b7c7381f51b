* deck with an unknown subcircuit
v1 in 0 1
x1 in 0 nosuch
.control
set num_threads=1
tran 1p 1n
echo "NS a=1"
.endc
.end
