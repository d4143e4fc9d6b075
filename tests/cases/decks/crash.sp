* deck whose control block quits with an error code
v1 a 0 1
r1 a 0 1k
.control
op
let half = 0.5
print half
quit 3
.endc
.end
