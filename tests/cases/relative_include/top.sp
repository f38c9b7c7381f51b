* a template whose relative include lies beside it
*@ records 1
.include parts/divider.spice
v1 a 0 1.8
xdiv a b divider
.control
op
let half = v(b)
echo "NS half=$&half"
.endc
.end
