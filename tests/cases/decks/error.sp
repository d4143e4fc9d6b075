* deck that names a subcircuit nobody defines
v1 a 0 1
r1 a 0 1k
x1 a 0 no_such_cell
.control
op
.endc
.end
