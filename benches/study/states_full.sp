* states: kemiq_mixer's output impedance, its four held QPSK states and a switching run

* LO pairs at -6 dBm available from 100 ohm differential with no DC, lo90 leading lo0; the
* lo90 pair starts three quarters of a period late, at its zero crossing, so that its coupling
* capacitors see no step
.param plo = 0.251e-3 flo = 24.125e9 alo = {sqrt(8*100*plo)/2}
* CML levels of the A inputs below vcc and of the B inputs above ground, the lo0/lo180 cell
* selected with a positive sign
.param ahigh = {vdd-1.0} alow = {vdd-1.6} bhigh = 1.6 blow = 1.0
* the levels again as vectors for alter in the control section
.csparam ahigh = {ahigh} alow = {alow} bhigh = {bhigh} blow = {blow}

* every spiral at the model's inductance; the rows tank_lscale and pout_lscale set lscale, and
* signoff places a row's parameters after the deck, where they win
.param lscale = 1
.csparam lscale_run = {lscale}

vcc vcc 0 {vdd}
ven en 0 {vdd}
vlo0 slo0 0 dc 0 sin(0 {alo} {flo})
vlo180 slo180 0 dc 0 sin(0 {-alo} {flo})
vlo90 slo90 0 dc 0 sin(0 {alo} {flo} {0.75/flo})
vlo270 slo270 0 dc 0 sin(0 {-alo} {flo} {0.75/flo})
rlo0 slo0 lo0 50
rlo180 slo180 lo180 50
rlo90 slo90 lo90 50
rlo270 slo270 lo270 50
va0p a0p 0 pwl(0 {ahigh} 1 {ahigh})
va0n a0n 0 pwl(0 {alow} 1 {alow})
va90p a90p 0 pwl(0 {ahigh} 1 {ahigh})
va90n a90n 0 pwl(0 {alow} 1 {alow})
vbp bp 0 pwl(0 {bhigh} 1 {bhigh})
vbn bn 0 pwl(0 {blow} 1 {blow})
rload outp outn 100
iz outn outp dc 0 ac 1
xdut vcc 0 en lo0 lo180 lo90 lo270 a0p a0n a90p a90n bp bn outp outn kemiq_mixer

* the PTAT core has a second, dead operating point; these guide the enabled solution, from an
* operating point at the typical corner
.nodeset v(xdut.xcore.rail)={vdd-0.07} v(xdut.xcore.gate)={vdd-1.31} v(xdut.xcore.unit)=0.82
+ v(xdut.xcore.cascode)=1.57 v(xdut.xcore.cascode_mid)=0.78 v(xdut.xcore.wide_collector)=0.81
+ v(xdut.xcore.sum)=1.75 v(xdut.xcore.mult)=1.41 v(xdut.xcore.vi)={vdd-1.25}
+ v(xdut.xcore.vi_collector)={vdd-1.75} v(xdut.xcore.ref)=2.25 v(xdut.xcore.ref_top)=1.75
+ v(xdut.xcore.ref_collector)=0.73 v(xdut.xcore.helper)=1.15 v(xdut.xcore.tail_base)=1.15
+ v(xdut.xcore.sel)=0.76 v(xdut.xcore.en_b)=0 v(xdut.xcore.quad_bias)={0.955*vdd}

.control
set num_threads=1
echo spiral inductances at $&lscale_run times the model inductance
save all @q.xdut.xcore.xg0.xq1_1.qnpn13g2[ic] @q.xdut.xcore.xg0.xq1_2.qnpn13g2[ic] @q.xdut.xcore.xg0.xq2_1.qnpn13g2[ic] @q.xdut.xcore.xg0.xq2_2.qnpn13g2[ic] @q.xdut.xcore.xg0.xq3_1.qnpn13g2[ic] @q.xdut.xcore.xg0.xq3_2.qnpn13g2[ic] @q.xdut.xcore.xg0.xq4_1.qnpn13g2[ic] @q.xdut.xcore.xg0.xq4_2.qnpn13g2[ic]
save @q.xdut.xcore.xg90.xq1_1.qnpn13g2[ic] @q.xdut.xcore.xg90.xq1_2.qnpn13g2[ic] @q.xdut.xcore.xg90.xq2_1.qnpn13g2[ic] @q.xdut.xcore.xg90.xq2_2.qnpn13g2[ic] @q.xdut.xcore.xg90.xq3_1.qnpn13g2[ic] @q.xdut.xcore.xg90.xq3_2.qnpn13g2[ic] @q.xdut.xcore.xg90.xq4_1.qnpn13g2[ic] @q.xdut.xcore.xg90.xq4_2.qnpn13g2[ic]

* output impedance: 1 A AC into outp and out of outn, the design load in place, in state 0
ac lin 601 15e9 45e9
let zphase = ph(v(outp) - v(outn))
meas ac ftank when zphase=0 cross=1
let ftankghz = ftank/1e9
echo "f_tank_ghz = $&ftankghz"

* state 0: 0 degrees, cell 0 selected, A positive
alter @va0p[pwl] = [ 0 $&ahigh 1 $&ahigh ]
alter @va0n[pwl] = [ 0 $&alow 1 $&alow ]
alter @va90p[pwl] = [ 0 $&ahigh 1 $&ahigh ]
alter @va90n[pwl] = [ 0 $&alow 1 $&alow ]
alter @vbp[pwl] = [ 0 $&bhigh 1 $&bhigh ]
alter @vbn[pwl] = [ 0 $&blow 1 $&blow ]
tran 0.5p 2.1n 0 0.5p
linearize
let vout = v(outp) - v(outn)
let vce_a = v(outp) - v(xdut.t1_0)
let vce_b = v(outn) - v(xdut.t1_0)
let ic_a = @q.xdut.xcore.xg0.xq1_1.qnpn13g2[ic] + @q.xdut.xcore.xg0.xq1_2.qnpn13g2[ic]
let ic_b = @q.xdut.xcore.xg0.xq2_1.qnpn13g2[ic] + @q.xdut.xcore.xg0.xq2_2.qnpn13g2[ic]
let vce_c = v(outp) - v(xdut.t2_0)
let vce_d = v(outn) - v(xdut.t2_0)
wrdata state0.txt vout vce_a vce_b ic_a ic_b vce_c vce_d

* state 1: 90 degrees, cell 90 selected, A positive
alter @va0p[pwl] = [ 0 $&ahigh 1 $&ahigh ]
alter @va0n[pwl] = [ 0 $&alow 1 $&alow ]
alter @va90p[pwl] = [ 0 $&ahigh 1 $&ahigh ]
alter @va90n[pwl] = [ 0 $&alow 1 $&alow ]
alter @vbp[pwl] = [ 0 $&blow 1 $&blow ]
alter @vbn[pwl] = [ 0 $&bhigh 1 $&bhigh ]
tran 0.5p 2.1n 0 0.5p
linearize
let vout = v(outp) - v(outn)
let vce_a = v(outp) - v(xdut.t1_90)
let vce_b = v(outn) - v(xdut.t1_90)
let ic_a = @q.xdut.xcore.xg90.xq1_1.qnpn13g2[ic] + @q.xdut.xcore.xg90.xq1_2.qnpn13g2[ic]
let ic_b = @q.xdut.xcore.xg90.xq2_1.qnpn13g2[ic] + @q.xdut.xcore.xg90.xq2_2.qnpn13g2[ic]
let vce_c = v(outp) - v(xdut.t2_90)
let vce_d = v(outn) - v(xdut.t2_90)
wrdata state1.txt vout vce_a vce_b ic_a ic_b vce_c vce_d

* state 2: 180 degrees, cell 0 selected, A negative
alter @va0p[pwl] = [ 0 $&alow 1 $&alow ]
alter @va0n[pwl] = [ 0 $&ahigh 1 $&ahigh ]
alter @va90p[pwl] = [ 0 $&alow 1 $&alow ]
alter @va90n[pwl] = [ 0 $&ahigh 1 $&ahigh ]
alter @vbp[pwl] = [ 0 $&bhigh 1 $&bhigh ]
alter @vbn[pwl] = [ 0 $&blow 1 $&blow ]
tran 0.5p 2.1n 0 0.5p
linearize
let vout = v(outp) - v(outn)
let vce_a = v(outp) - v(xdut.t2_0)
let vce_b = v(outn) - v(xdut.t2_0)
let ic_a = @q.xdut.xcore.xg0.xq3_1.qnpn13g2[ic] + @q.xdut.xcore.xg0.xq3_2.qnpn13g2[ic]
let ic_b = @q.xdut.xcore.xg0.xq4_1.qnpn13g2[ic] + @q.xdut.xcore.xg0.xq4_2.qnpn13g2[ic]
let vce_c = v(outp) - v(xdut.t1_0)
let vce_d = v(outn) - v(xdut.t1_0)
wrdata state2.txt vout vce_a vce_b ic_a ic_b vce_c vce_d

* state 3: 270 degrees, cell 90 selected, A negative
alter @va0p[pwl] = [ 0 $&alow 1 $&alow ]
alter @va0n[pwl] = [ 0 $&ahigh 1 $&ahigh ]
alter @va90p[pwl] = [ 0 $&alow 1 $&alow ]
alter @va90n[pwl] = [ 0 $&ahigh 1 $&ahigh ]
alter @vbp[pwl] = [ 0 $&blow 1 $&blow ]
alter @vbn[pwl] = [ 0 $&bhigh 1 $&bhigh ]
tran 0.5p 2.1n 0 0.5p
linearize
let vout = v(outp) - v(outn)
let vce_a = v(outp) - v(xdut.t2_90)
let vce_b = v(outn) - v(xdut.t2_90)
let ic_a = @q.xdut.xcore.xg90.xq3_1.qnpn13g2[ic] + @q.xdut.xcore.xg90.xq3_2.qnpn13g2[ic]
let ic_b = @q.xdut.xcore.xg90.xq4_1.qnpn13g2[ic] + @q.xdut.xcore.xg90.xq4_2.qnpn13g2[ic]
let vce_c = v(outp) - v(xdut.t1_90)
let vce_d = v(outn) - v(xdut.t1_90)
wrdata state3.txt vout vce_a vce_b ic_a ic_b vce_c vce_d

* switching: A and B step through the four states with 50 ps edges, 1 ns in each
alter @va0p[pwl] = [ 0 $&ahigh 0.975n $&ahigh 1.025n $&ahigh 1.975n $&ahigh 2.025n $&alow 4n $&alow ]
alter @va0n[pwl] = [ 0 $&alow 0.975n $&alow 1.025n $&alow 1.975n $&alow 2.025n $&ahigh 4n $&ahigh ]
alter @va90p[pwl] = [ 0 $&ahigh 0.975n $&ahigh 1.025n $&ahigh 1.975n $&ahigh 2.025n $&alow 4n $&alow ]
alter @va90n[pwl] = [ 0 $&alow 0.975n $&alow 1.025n $&alow 1.975n $&alow 2.025n $&ahigh 4n $&ahigh ]
alter @vbp[pwl] = [ 0 $&bhigh 0.975n $&bhigh 1.025n $&blow 1.975n $&blow 2.025n $&bhigh 2.975n $&bhigh 3.025n $&blow 4n $&blow ]
alter @vbn[pwl] = [ 0 $&blow 0.975n $&blow 1.025n $&bhigh 1.975n $&bhigh 2.025n $&blow 2.975n $&blow 3.025n $&bhigh 4n $&bhigh ]
tran 0.5p 4n 0 0.5p
* largest VCE and reverse VBE of every npn13G2 over the run, as in the supply bench
let vce = vector(24)
let vce[0] = vecmax(v(xdut.xcore.cascode) - v(xdut.xcore.cascode_mid))
let vce[1] = vecmax(v(xdut.xcore.cascode_mid))
let vce[2] = vecmax(v(xdut.xcore.gate_cascode) - v(xdut.xcore.wide_collector))
let vce[3] = vecmax(v(xdut.xcore.mult))
let vce[4] = vecmax(v(outn) - v(xdut.t1_0))
let vce[5] = vecmax(v(outn) - v(xdut.t1_90))
let vce[6] = vecmax(v(outn) - v(xdut.t2_0))
let vce[7] = vecmax(v(outn) - v(xdut.t2_90))
let vce[8] = vecmax(v(outp) - v(xdut.t1_0))
let vce[9] = vecmax(v(outp) - v(xdut.t1_90))
let vce[10] = vecmax(v(outp) - v(xdut.t2_0))
let vce[11] = vecmax(v(outp) - v(xdut.t2_90))
let vce[12] = vecmax(v(xdut.xcore.ref_collector) - v(xdut.xcore.ref_emitter))
let vce[13] = vecmax(v(xdut.xcore.ref_top) - v(xdut.xcore.ref_collector))
let vce[14] = vecmax(v(xdut.xcore.sel) - v(xdut.xcore.tail_emitter))
let vce[15] = vecmax(v(xdut.t1_0) - v(xdut.xcore.tail_0))
let vce[16] = vecmax(v(xdut.t1_90) - v(xdut.xcore.tail_90))
let vce[17] = vecmax(v(xdut.t2_0) - v(xdut.xcore.tail_0))
let vce[18] = vecmax(v(xdut.t2_90) - v(xdut.xcore.tail_90))
let vce[19] = vecmax(v(xdut.xcore.tail_0) - v(xdut.xcore.sel))
let vce[20] = vecmax(v(xdut.xcore.tail_90) - v(xdut.xcore.sel))
let vce[21] = vecmax(v(xdut.xcore.unit))
let vce[22] = vecmax(v(xdut.xcore.vi_collector) - v(xdut.xcore.vi_emitter))
let vce[23] = vecmax(v(xdut.xcore.wide_collector) - v(xdut.xcore.wide))
let vcemax = vecmax(vecmax(vce))
let vceswitch = vecmax(vce)
echo "vce_switch_v = $&vceswitch"
let veb = vector(24)
let veb[0] = vecmax(v(xdut.xcore.cascode_mid) - v(xdut.xcore.cascode))
let veb[1] = vecmax(v(xdut.xcore.ref_collector) - v(xdut.xcore.cascode))
let veb[2] = vecmax(v(xdut.xcore.ref_emitter) - v(xdut.xcore.ref_base))
let veb[3] = vecmax(v(xdut.xcore.sel) - v(bn))
let veb[4] = vecmax(v(xdut.xcore.sel) - v(bp))
let veb[5] = vecmax(v(xdut.t1_0) - v(xdut.xcore.lon_0))
let veb[6] = vecmax(v(xdut.t1_0) - v(xdut.xcore.lop_0))
let veb[7] = vecmax(v(xdut.t1_90) - v(xdut.xcore.lon_90))
let veb[8] = vecmax(v(xdut.t1_90) - v(xdut.xcore.lop_90))
let veb[9] = vecmax(v(xdut.t2_0) - v(xdut.xcore.lon_0))
let veb[10] = vecmax(v(xdut.t2_0) - v(xdut.xcore.lop_0))
let veb[11] = vecmax(v(xdut.t2_90) - v(xdut.xcore.lon_90))
let veb[12] = vecmax(v(xdut.t2_90) - v(xdut.xcore.lop_90))
let veb[13] = vecmax(v(xdut.xcore.tail_0) - v(a0n))
let veb[14] = vecmax(v(xdut.xcore.tail_0) - v(a0p))
let veb[15] = vecmax(v(xdut.xcore.tail_90) - v(a90n))
let veb[16] = vecmax(v(xdut.xcore.tail_90) - v(a90p))
let veb[17] = vecmax(v(xdut.xcore.tail_emitter) - v(xdut.xcore.tail_base))
let veb[18] = vecmax(v(xdut.xcore.vi_emitter) - v(xdut.xcore.sum))
let veb[19] = vecmax(-v(xdut.xcore.cascode_mid))
let veb[20] = vecmax(-v(xdut.xcore.mult_base))
let veb[21] = vecmax(-v(xdut.xcore.unit))
let veb[22] = vecmax(v(xdut.xcore.wide) - v(xdut.xcore.unit))
let veb[23] = vecmax(v(xdut.xcore.wide_collector) - v(xdut.xcore.cascode))
let vebmax = vecmax(veb)
let vebswitch = vecmax(veb)
echo "veb_switch_v = $&vebswitch"
.endc
.end
