onelna feasibility: noise at ss_hot with an ideal bias

.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp 85
.param vdd=1.71

.include ideal_bias.cir

* noiseless source and load, NF referred to 290 K below
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set num_threads=1

op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic] + @q.xdut.xcore.xq1c.qnpn13g2[ic]
let vbe1 = v(xdut.xcore.b1) - v(xdut.e1)
let vce1 = v(xdut.xcore.e2) - v(xdut.e1)
let vce2 = v(xdut.c2) - v(xdut.xcore.e2)
print ic1 vbe1 vce1 vce2

noise v(rfout) vsrc lin 17 6.905g 7.065g
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_db = vecmax(nf)
let nf_mid_db = nf[8]
print nf_db nf_mid_db
.endc
.end
