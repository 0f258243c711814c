onelna test case: potentially unstable active two-port, written by tests/cases/make_cases.sh

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
r1 p1 0 1k
r2 p2 0 1k
cf p1 p2 20f
gm p2 0 p1 0 0.05

.control
set num_threads=1
sp lin 10 1g 10g
set filetype=binary
write active_sp_binary.ngraw frequency S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
