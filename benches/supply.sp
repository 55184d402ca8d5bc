* supply: kemiq_mixer with en high and low, then a sleep .tran with the LO and data applied

* LO pairs at -6 dBm available from 100 ohm differential with no DC, lo90 leading lo0; the
* lo90 pair starts three quarters of a period late, at its zero crossing, so that its coupling
* capacitors see no step
.param plo = 0.251e-3 flo = 24.125e9 alo = {sqrt(8*100*plo)/2}
* CML levels of the A inputs below vcc and of the B inputs above ground, the lo0/lo180 cell
* selected with a positive sign
.param ahigh = {vdd-1.0} alow = {vdd-1.6} bhigh = 1.6 blow = 1.0

* every spiral at the model's inductance; the rows tank_lscale and pout_lscale set lscale, and
* signoff places a row's parameters after the deck, where they win
.param lscale = 1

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
va0p a0p 0 {ahigh}
va0n a0n 0 {alow}
va90p a90p 0 {ahigh}
va90n a90n 0 {alow}
vbp bp 0 {bhigh}
vbn bn 0 {blow}
rload outp outn 100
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
* every current into the block: the supply, en and the A and B inputs
op
let ion = 1000*(-i(vcc) - i(ven) - i(va0p) - i(va0n) - i(va90p) - i(va90n) - i(vbp) - i(vbn))
let itail = 1000*(@q.xdut.xcore.xqtail_1.qnpn13g2[ic] + @q.xdut.xcore.xqtail_2.qnpn13g2[ic] + @q.xdut.xcore.xqtail_3.qnpn13g2[ic])
echo "i_on_ma = $&ion"
echo "i_tail_ma = $&itail"
* bias levels of the selected cell
let vquad = v(xdut.xcore.quad_bias)
let vt1 = v(xdut.t1_0)
let vdata = v(xdut.xcore.tail_0)
let vsel = v(xdut.xcore.sel)
let vtail = v(xdut.xcore.tail_emitter)
echo "quad_base_v = $&vquad"
echo "quad_emitter_v = $&vt1"
echo "data_emitter_v = $&vdata"
echo "select_emitter_v = $&vsel"
echo "tail_emitter_v = $&vtail"
* largest VCE of any npn13G2 in the enabled state, collector and emitter nets as drawn
let vce = vector(24)
let vce[0] = v(xdut.xcore.cascode) - v(xdut.xcore.cascode_mid)
let vce[1] = v(xdut.xcore.cascode_mid)
let vce[2] = v(xdut.xcore.gate_cascode) - v(xdut.xcore.wide_collector)
let vce[3] = v(xdut.xcore.mult)
let vce[4] = v(outn) - v(xdut.t1_0)
let vce[5] = v(outn) - v(xdut.t1_90)
let vce[6] = v(outn) - v(xdut.t2_0)
let vce[7] = v(outn) - v(xdut.t2_90)
let vce[8] = v(outp) - v(xdut.t1_0)
let vce[9] = v(outp) - v(xdut.t1_90)
let vce[10] = v(outp) - v(xdut.t2_0)
let vce[11] = v(outp) - v(xdut.t2_90)
let vce[12] = v(xdut.xcore.ref_collector) - v(xdut.xcore.ref_emitter)
let vce[13] = v(xdut.xcore.ref_top) - v(xdut.xcore.ref_collector)
let vce[14] = v(xdut.xcore.sel) - v(xdut.xcore.tail_emitter)
let vce[15] = v(xdut.t1_0) - v(xdut.xcore.tail_0)
let vce[16] = v(xdut.t1_90) - v(xdut.xcore.tail_90)
let vce[17] = v(xdut.t2_0) - v(xdut.xcore.tail_0)
let vce[18] = v(xdut.t2_90) - v(xdut.xcore.tail_90)
let vce[19] = v(xdut.xcore.tail_0) - v(xdut.xcore.sel)
let vce[20] = v(xdut.xcore.tail_90) - v(xdut.xcore.sel)
let vce[21] = v(xdut.xcore.unit)
let vce[22] = v(xdut.xcore.vi_collector) - v(xdut.xcore.vi_emitter)
let vce[23] = v(xdut.xcore.wide_collector) - v(xdut.xcore.wide)
let vcemax = vecmax(vce)
echo "vce_on_max_v = $&vcemax"
alter ven dc = 0
op
let ioff = 1e6*(-i(vcc) - i(ven) - i(va0p) - i(va0n) - i(va90p) - i(va90n) - i(vbp) - i(vbn))
echo "i_off_ua = $&ioff"

* sleep with the LO running: reverse VBE of every npn13G2, base and emitter nets as drawn
tran 1p 2n 0 1p
* reverse VBE of each npn13G2 as v(emitter) - v(base), one line per base and emitter pair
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
echo "veb_sleep_v = $&vebmax"
* cpu seconds of the run, for benches/study/run_times.py
rusage time
.endc
.end
