* raw_tran: RC step response, several variables
V1 in 0 PULSE(0 1 0 1p 1p 1 2)
R1 in a 1k
C1 a 0 1n
R2 a b 2k
C2 b 0 0.5n
.control
set strict_errorhandling
set filetype=binary
tran 10n 5u
write raw_tran.raw
.endc
.end
