* raw_multi: several tran runs appended into one raw file, alter between runs
V1 in 0 PULSE(0 1 0 1p 1p 1 2)
R1 in a 1k
C1 a 0 1n
.control
set strict_errorhandling
set filetype=binary
set appendwrite
tran 10n 3u
write raw_multi.raw
alter C1 2n
tran 10n 3u
write raw_multi.raw
alter @v1[pulse] = [ 0 2 0 1p 1p 1 2 ]
tran 20n 3u
write raw_multi.raw v(a) i(v1)
.endc
.end
