* deck whose write names a vector that does not exist, so no raw file is written
v1 a 0 1
r1 a 0 1k
.control
dc v1 0 1 0.5
write no_raw.raw v(nosuch)
.endc
.end
