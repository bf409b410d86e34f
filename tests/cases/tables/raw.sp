* raw: a divider swept in one DC run, written as a binary raw file
v1 in 0 1
r1 in mid 1k
r2 mid 0 1k
.control
dc v1 0 1 0.25
set filetype=binary
write out.raw v(mid) v(in)
.endc
.end
