* raw_op: resistive divider operating point
V1 in 0 DC 3
R1 in a 1k
R2 a 0 2k
C1 a 0 1n
.control
set strict_errorhandling
set filetype=binary
op
write raw_op.raw
.endc
.end
