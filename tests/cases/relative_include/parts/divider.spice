.subckt divider a b
r1 a b 1k
.include lower.spice
.ends
