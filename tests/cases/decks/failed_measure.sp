* deck whose measure finds no crossing
v1 a 0 1
r1 a 0 1k
.control
dc v1 0 1 0.1
meas dc cross when v(a)=5
print cross
.endc
.end
