* wake: kemiq_mixer from en rising at 2 ns, with the LO running from the start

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
ven en 0 pulse(0 {vdd} 2n 50p 50p 1u 2u)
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

* the block starts asleep; these guide the sleep solution, which the solver misses at fast_cold
.nodeset v(xdut.xcore.rail)=0 v(xdut.xcore.gate)=0 v(xdut.xcore.unit)=0 v(xdut.xcore.en_b)={vdd}
+ v(xdut.xcore.tail_base)=0 v(xdut.xcore.quad_bias)={vdd} v(xdut.xcore.sel)=0.9
+ v(xdut.xcore.tail_0)=1.7 v(xdut.t1_0)={vdd-0.45} v(xdut.t2_0)={vdd-0.45}

.control
set num_threads=1
* a step of at most 2 ps keeps 20 points in each 41 ps carrier period, which the measurement
* needs; 130 ns lets a tenfold wake time constant settle, so that it reads as a number
tran 2p 130n 0 2p
linearize
let vout = v(outp) - v(outn)
wrdata wake.txt v(en) vout
.endc
.end
