* a deck that states no record count
v1 a 0 1
r1 a 0 1k
.control
op
echo "NS done=1"
.endc
.end
