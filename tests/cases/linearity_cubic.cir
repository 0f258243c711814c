linearity test case: two tones through out = 2.5 v - 0.4 v^3, IIP3 13.2 dBm a tone

vtone1 src mid sin(0 0 6.9e9)
vtone2 mid 0 sin(0 0 7.1e9)
rsrc src 0 1meg
bout rfout 0 v = 2.5 * v(src) - 0.4 * v(src) * v(src) * v(src)
rload rfout 0 50

.control
set filetype=binary
let tstop = 15.1e-9

* idle record, a constant current and power
tran 10n 10u 0 10n
let ie1 = 6e-3 + 0 * time
let pdc = 11e-3 + 0 * time
settype notype ie1 pdc
write idle.raw ie1 pdc

set appendwrite
foreach pin -34 -30 -26
  let vs = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vtone1[sin] = [ 0 $&vs 6.9e9 ]
  alter @vtone2[sin] = [ 0 $&vs 7.1e9 ]
  tran 1p $&tstop 0 1p
  let ie1 = 6e-3 + 0 * time
  settype notype ie1
  write twotone.raw v(src) v(rfout) ie1
end
.endc

.end
