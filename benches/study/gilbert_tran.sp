* kemiq_gilbert extracted, 15 mA ideal tail, 50 ohm to 3.3 V per side, LO 0.15 V peak per base

.lib cornerHBT.lib hbt_typ
* the extracted netlist, rc or c_only, copied in by gilbert_tran.sh
.include netlist.spice

.param vcc=3.3 vlo=3.0 alo=0.15 flo=24.125e9 va=2.3 da=0.3

vcc vcc 0 {vcc}
* 50 ohm to vcc per side, alone or with a parallel inductor, written by gilbert_tran.sh
.include load.spice
vlop lop 0 dc {vlo} sin({vlo} {alo} {flo} 0 0 0)
vlon lon 0 dc {vlo} sin({vlo} {alo} {flo} 0 0 180)
vap ap 0 {va + da}
van an 0 {va - da}
itail tail 0 15m
xcell outp outn lop lon ap an t1 t2 tail 0 kemiq_gilbert

* square wave of 0.75 V amplitude at the carrier, whose fundamental is 4 x 0.75/pi = 0.9549 V,
* for the hand check of the amplitude measurement
vsquare square 0 pulse(-0.75 0.75 0 0.1p 0.1p {0.5/flo - 0.1p} {1/flo})

.control
set num_threads=1
tran 0.2p 1.2n 0.2n
linearize v(outp) v(outn) v(square) vcc#branch
* twenty whole carrier periods ending at 1.2 ns
let span = 20/24.125e9
let start = 1.2n - span
let w = 2*pi*24.125e9
let vcos = (v(outp) - v(outn))*cos(w*time)
let vsin = (v(outp) - v(outn))*sin(w*time)
let qcos = v(square)*cos(w*time)
let qsin = v(square)*sin(w*time)
let icc = -vcc#branch
meas tran re integ vcos from=$&start to=1.2n
meas tran im integ vsin from=$&start to=1.2n
meas tran charge integ icc from=$&start to=1.2n
meas tran qre integ qcos from=$&start to=1.2n
meas tran qim integ qsin from=$&start to=1.2n
let amplitude = 2*sqrt(re*re + im*im)/span
let isupply = 1000*charge/span
let square_amplitude = 2*sqrt(qre*qre + qim*qim)/span
echo "amplitude_v = $&amplitude"
echo "square_amplitude_v = $&square_amplitude"
echo "supply_ma = $&isupply"
.endc
.end
