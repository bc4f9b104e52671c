* deck with a device of an unknown model
v1 a 0 1
m1 a a 0 0 nosuch_model w=1u l=1u
.control
op
write error.raw
.endc
.end
