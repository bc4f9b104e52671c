* divider swept in dc
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
dc v1 0 1 0.5
write good.raw v(a) v(b)
print v(b)[2]
.endc
.end
