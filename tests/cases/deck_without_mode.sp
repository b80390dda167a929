divider that sets its own low_power
.include header.spice
.include cells.spice
.param low_power = 0
v1 a 0 {1 + low_power}
r1 a b 1k
r2 b 0 1k
.op
.end
