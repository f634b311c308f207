* raw_ac: RC low-pass, AC analysis (complex data)
V1 in 0 DC 0 AC 1
R1 in a 1k
C1 a 0 1n
R2 a b 2k
C2 b 0 0.5n
.control
set strict_errorhandling
set filetype=binary
ac dec 10 1k 100meg
write raw_ac.raw
.endc
.end
