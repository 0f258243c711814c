onelna test case: near-lossless tee, written by tests/cases/make_cases.sh
* K = 1 + 2 r^2 / Xc^2 exactly, with r the loss of each series arm

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
ra p1 a 0.05
la a m 1n
cm m 0 2p
lb m b 1n
rb b p2 0.05

.control
set num_threads=1
sp lin 10 0.5g 5g
set filetype=binary
write tee_sp_binary.ngraw frequency S_1_1 S_1_2 S_2_1 S_2_2
set filetype=ascii
write tee_sp_ascii.ngraw frequency S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
