* balance: kemiq_hybrid's phase and amplitude balance over 23.5 to 24.5 GHz, every port in 50 ohm

* every spiral at the model's inductance; the row quadrature_lscale sets lscale, and signoff
* places a row's parameters after the deck, where they win
.param lscale = 1
.csparam lscale_run = {lscale}

* 1 V behind 50 ohm; the iso port's load is inside the cell
vsource source 0 dc 0 ac 1
rsource source in 50
rthrough through 0 50
rcoupled coupled 0 50
xdut in through coupled 0 kemiq_hybrid

.control
set num_threads=1
echo spiral inductances at $&lscale_run times the model inductance

* through feeds lo90, coupled feeds lo0; the phase of their ratio sits near +90, clear of the
* wrap at 180
ac lin 101 23.5e9 24.5e9
let lead = 180/pi*ph(v(through)/v(coupled))
let imbalance = db(v(through)/v(coupled))
* worst lead: the band's highest or lowest, whichever lies farther from 90
let lead_high = vecmax(lead)
let lead_low = vecmin(lead)
if lead_high - 90 ge 90 - lead_low
  let worst_lead = lead_high
else
  let worst_lead = lead_low
end
let quad_error = abs(worst_lead - 90)
let imbalance_max = vecmax(abs(imbalance))
echo "quad_err_deg = $&quad_error"
echo "lo90_lead_deg = $&worst_lead"
echo "amp_imb_db = $&imbalance_max"

* insertion loss at the carrier: 0 dB when an output takes all the available power
ac lin 1 24.125e9 24.125e9
let loss_through = -db(2*v(through)/v(source))
let loss_coupled = -db(2*v(coupled)/v(source))
echo "il_through_db = $&loss_through"
echo "il_coupled_db = $&loss_coupled"
* cpu seconds of the run, for benches/study/run_times.py
rusage time
.endc
.end
