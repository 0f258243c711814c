onelna coil quality factors at 6.985 GHz

.include spice/onelna.spice
.include spice/lna_coil.spice

* Every deck feeds {vdd}, so the supply is here though the coils never use it.
vsup vdd 0 {vdd}
rsup vdd 0 1k

* each coil alone, driven at one end with the other grounded
xlb base 0 0 lna_coil l={lb_l} q={lb_q} cturn={lb_cturn}
xlc collector 0 0 lna_coil l={lc_l} q={lc_q} cturn={lc_cturn}
xle emitter 0 0 lna_coil l={le_l} q={le_q} cturn={le_cturn}
ibase 0 base dc 0 ac 1
icollector 0 collector dc 0 ac 1
iemitter 0 emitter dc 0 ac 1

.control
set num_threads=1
ac lin 1 6.985g 6.985g
let q_base = imag(v(base))/real(v(base))
let q_collector = imag(v(collector))/real(v(collector))
let q_emitter = imag(v(emitter))/real(v(emitter))
print q_base q_collector q_emitter

* loss above the band against the loss at f0 scaled as 1/f, which is what a
* coil that only holds its Q would show; a resistor across L gives f/f0
let g0_base = real(1/v(base))
let g0_collector = real(1/v(collector))
let g0_emitter = real(1/v(emitter))
ac lin 400 7.065g 40g
let scale = real(frequency) / 6.985e9
let rise_base = vecmax(real(1/v(base)) * scale / ac1.g0_base)
let rise_collector = vecmax(real(1/v(collector)) * scale / ac1.g0_collector)
let rise_emitter = vecmax(real(1/v(emitter)) * scale / ac1.g0_emitter)
let rise_pair = (rise_base + rise_collector + abs(rise_base - rise_collector)) / 2
let loss_rise_max = (rise_pair + rise_emitter + abs(rise_pair - rise_emitter)) / 2
print loss_rise_max
.endc
.end
