onelna test case: near-lossless reflective tee, written by tests/cases/make_cases.sh
* Port 2 sees 30 uH, so |S22| is within 1e-8 of 1 as at the low end of the stab
* sweep. K = 1 + 2 ra rb (w cm)^2 exactly, just above 1.

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
ra p1 a 0.03
la a m 5n
cm m 0 2n
lb m b 30u
rb b p2 0.002

.control
set num_threads=1
sp dec 5 10meg 160meg
set filetype=binary
write reflect_sp_binary.ngraw frequency S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
