* a deck that leaves a new file in a folder each time ngspice runs it
*@ records 1
v1 a 0 1
r1 a 0 1k
.control
op
shell mktemp {{counter}}/run.XXXXXX
echo "NS done=1"
.endc
.end
