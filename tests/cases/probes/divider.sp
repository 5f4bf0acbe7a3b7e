* resistor divider for the probe runner tests
V1 a 0 1.2
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
print half
.endc
.end
