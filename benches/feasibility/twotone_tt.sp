onelna feasibility: two tones at tt with an ideal bias

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.8

.include ideal_bias.cir

* -30 dBm a tone at 6.945 and 7.025 GHz
.param vs_tone={sqrt(8*50*1e-3*pow(10,-3.0))}
vrf1 src1 0 sin(0 {vs_tone} 6.945e9)
vrf2 src src1 sin(0 {vs_tone} 7.025e9)
rsrc src rfin 50
rload rfout 0 50

.options reltol=1e-4 method=gear

* The tones repeat every 12.5 ns. Projection over two such periods after
* 5 ns of settling separates the tones and the products at 6.865 and 7.105 GHz.
.control
set num_threads=1
let tstep = 12.5e-9/6400
let first = 2560
let last = 2560 + 12800 - 1
tran $&tstep 30e-9 0 $&tstep
linearize v(rfout)
let window = v(rfout)[$&first,$&last]
let t = time[$&first,$&last]
let f1 = 6.945e9
let f2 = 7.025e9
let fl = 2*f1 - f2
let fh = 2*f2 - f1
let p1 = (2*mean(window*cos(2*pi*f1*t)))^2 + (2*mean(window*sin(2*pi*f1*t)))^2
let p2 = (2*mean(window*cos(2*pi*f2*t)))^2 + (2*mean(window*sin(2*pi*f2*t)))^2
let p3l = (2*mean(window*cos(2*pi*fl*t)))^2 + (2*mean(window*sin(2*pi*fl*t)))^2
let p3h = (2*mean(window*cos(2*pi*fh*t)))^2 + (2*mean(window*sin(2*pi*fh*t)))^2
let tone_dbm = 10*log10((p1 + p2)/2/100/1e-3)
let im3_worst_dbm = 10*log10(max(p3l, p3h)/100/1e-3)
let gain_db = tone_dbm + 30
let iip3_dbm = -30 + (tone_dbm - im3_worst_dbm)/2
print tone_dbm im3_worst_dbm gain_db iip3_dbm
.endc
.end
