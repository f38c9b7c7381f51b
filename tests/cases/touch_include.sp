* a deck that rewrites the file it includes while it runs
*@ records 1
.include {{part}}
v1 a 0 1
.control
op
shell touch {{part}}
let level = v(b)
echo "NS level=$&level"
.endc
.end
