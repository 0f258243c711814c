onelna test case: 1 GHz sine into an RC low-pass, written by tests/cases/make_cases.sh

v1 a 0 sin(0 1 1g)
r1 a b 100
c1 b 0 1p

.control
set num_threads=1
tran 20p 4n
set filetype=binary
write rc_tran_binary.ngraw v(a) v(b)
set filetype=ascii
write rc_tran_ascii.ngraw v(a) v(b)
.endc
.end
