* tiny transient for the raw reader test
V1 a 0 sin(0 1 1meg)
R1 a b 1k
C1 b 0 1p
.control
set filetype=binary
tran 10n 2u
write tiny_tran.raw v(a) v(b) i(v1)
set filetype=ascii
write tiny_tran_ascii.raw v(a) v(b) i(v1)
.endc
.end
