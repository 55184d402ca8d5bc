Mixer block
===========

The mixer block follows thesis figure 3.4. Two kemiq_gilbert cells share the outputs, the first on lo0 and lo180 with its data pair on a0p and a0n, the second on lo90 and lo270 with a90p and a90n. The cell-select pair steers the tail into one of them, bp into the first and bn into the second, so exactly one quad carries the tail in a held state. The block is written as two schematics by ``kemiq build``: ``kemiq_mixer_core``, which holds every device but the spiral turns and brings the spiral terminals out as ports, and ``kemiq_mixer``, which adds the six spirals as the kit's inductor2 devices. Both are judged on their schematics until their layout is drawn.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - vcc
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground
     - ground and substrate
   * - en
     - input
     - 3.3 V CMOS, high enables the block
   * - lo0, lo180, lo90, lo270
     - input
     - -6 dBm available per pair from 100 ohm differential, no DC, coupled by 1 pF inside
   * - a0p, a0n, a90p, a90n
     - input
     - CML, 1.0 V and 1.6 V below vcc (high and low)
   * - bp, bn
     - input
     - CML, 1.6 V and 1.0 V above vss (high and low)
   * - outp, outn
     - output
     - differential into 100 ohm, DC at vcc through the tuned loads

The A levels follow vcc because the data devices sit between the quad emitters, which follow vcc, and the cell-select collectors. The B levels are referred to ground because the tail below the cell-select pair needs a fixed headroom. With these levels the largest collector-emitter voltage of any npn13G2 stays under 1.6 V over the corners and the supply range in the enabled state, including the devices of the cell that is not selected.

Circuit
-------

Every transistor in the signal path and the tail is an npn13G2 with Nx = 10, four in parallel for each quad transistor and three for each data, cell-select and tail transistor, so that the devices' own contacts carry the tail within the current-density rule (``doc/design_review.rst``, P1). The tail has a 20 ohm rppd in its emitters, drawn as 15 bars of 2 um so that 18.75 mA stays within the rppd rating derated to 125 °C.

The tail current comes from a reference that mirrors into the tail through a 1 to 30 emitter ratio, with 600 ohm and 20 ohm of degeneration and a thick-oxide NMOS follower as beta helper. The reference current is (k VBE + PTAT)/R. A PTAT core (npn13G2 of Nx = 1 and Nx = 8 with 269 ohm, a thick-oxide PMOS mirror, start-up through 100 kohm and two kick capacitors) drives 2.5 times its current through a 560 ohm drop onto a VBE multiplier (6.6 kohm over 10 kohm), and the sum is turned into a current by an npn13G2 over 1.8 kohm. At the typical corner the reference voltage across the 1.8 kohm is 0.90 V, of which 0.34 V is the PTAT drop (38 percent). That share, against the weak temperature slope of VBE at the hbt corners and the rppd corners, holds the tail within 6 percent of 15 mA over the three corners and 3.0 to 3.6 V. Cascodes biased by two diodes keep the reference's npn13G2 within 1.6 V.

The beta helper drives the tail bases through 250 ohm, and ``cdecouple`` (6 pF) decouples them. This is the capacitor of design review M2. In a wake run at slow_hot and 3.0 V the tail bases approach their final level with a time constant of 1.84 ns, fitted from 20 to 2 percent of the remaining step, after the reference and the helper have settled within 2.2 ns of en (the wake bench's deck with the tail base, helper and reference nodes written out, 2026-12-20).

The quad bases sit at 0.955 vcc from a 150 ohm and 3.15 kohm divider decoupled by 2 pF, and each quad base takes its LO through a 1 pF cap_cmim and its bias through 500 ohm.

Keepers of 50 kohm from each quad tail and 30 kohm from each cell tail to two nodes that en switches to ground hold the tails of the idle devices near their conducting level. In a switching run of the states bench at the typical corner before they were added (2026-12-20), the off data device reached 1.71 V of VCE and the idle cell-select device 1.58 V, against 1.6 V. The keepers draw about 0.3 mA in all and nothing in sleep.

An inverter makes en_b from en. With en low, a 200 um thick-oxide PMOS cuts the reference's supply rail, NMOS switches pull the rail, the tail bases and the reference's high-impedance nodes to ground, and the divider's NMOS opens its ground leg, so the quad bases rest at vcc (design review R5). No branch carries current in sleep beyond leakage.

kemiq_mixer adds the spirals sized by ``kemiq build`` through the equation crate and the spiral model (``doc/equations.rst``): a tuned load from vcc to each output (inductor2, w = 2.18 um, d = 38.95 um, one turn, 119.0 pH, carrying its side's DC) and an even-mode inductor from each of the four quad tails (inductor2, w = 2 um, d = 62.03 um, two turns, 613.2 pH), each to a node of its own decoupled by a 2 pF cap_cmim, so that no DC flows through it (design review M1). The schematic carries the d that the kit's LVS deck measures. The formula, with the output capacitance from Z11 at the quad's mean bias, put the tank at 25.60 GHz at the typical corner on the states bench, so the generator makes the tuned load 1.126 times the formula's value (``TANK_TRIM``), which brings it to 24.12 GHz. The node wiring of the layout is not in these values.

Benches
-------

Both benches drive the LO pairs and the A and B inputs as the ports table gives and load the outputs with 100 ohm. ``signoff`` runs them on the schematic at the three corners with one thread per run.

``benches/supply.sp`` runs an operating point with en high and prints i_on_ma, the current from vcc, en and the A and B sources, the tail current, the bias levels and the largest VCE of any npn13G2. A second operating point with en low prints i_off_ua. A 2 ns .tran in sleep with the LO running prints veb_sleep_v, the largest v(emitter) - v(base) of any npn13G2. The bench lists every base-emitter and collector-emitter pair, which the cargo test ``supply_bench_probes_every_base_emitter_junction`` holds against the netlist. The operating points use .nodeset, because the PTAT core has a second operating point with no current.

``benches/wake.sp`` raises en at 2 ns with the LO running and writes en and the differential output for 130 ns at a 2 ps step. ``kemiq measure wake`` demodulates the carrier over each whole period, takes the settled amplitude from the last 40 periods and prints t_wake_ns, from en's 50 percent crossing to the end of the last period more than 1 dB from the settled amplitude. A waveform whose last 40 periods spread by more than 0.1 dB is refused as not settled. Its tests check the figure against 2.219 tau for an exponential envelope.

``benches/states.sp`` first runs an .ac with a 1 A current into outp and out of outn, the design load in place, and prints f_tank_ghz where the phase of v(outp) - v(outn) crosses zero between 15 and 35 GHz. It then holds each of the four states for 2.1 ns with the LO running and writes the differential output and the VCE and collector current of the quad transistors of the selected cell. ``kemiq measure states`` takes the carrier phasor of the output over the last 20 whole periods, from 1.27 ns on, and prints pout_dbm and gain_db for each state, vce_min_v (the smallest VCE of whichever quad transistor of the conducting pair carries more current), vce_max_v (the largest VCE of the four quad transistors of the selected cell), and the EVM and leakage of the four phasors against an ideal QPSK constellation fitted in gain and phase. Its tests check the power against a hand calculation and the EVM and leakage against constellations with a known offset and a known phase error. The four states are 0, 90, 180 and 270 degrees: bp high with both A positive, bn high with both A positive, bp high with both A negative, and bn high with both A negative. Last, A and B step through the four states with 50 ps edges, 1 ns apart, and the bench prints the largest VCE and the largest reverse VBE of any npn13G2 over that run. 50 ps is the shortest edge that the datasheet will state.

``benches/leak.sp`` holds the four states as the states bench does and prints leak_dbc through ``kemiq measure states --only leak``, the same measurement, so it needs no comparison with a second method. ``signoff`` runs it at the typical corner for 40 mismatch samples with fixed seeds.

Results
-------

The figures come from ``make test`` on 2026-12-20 at commit fbc4273 (the mixer sign-off run), in which ``signoff run signoff/kemiq.toml`` judged every row on the schematic of kemiq_mixer. Every row of the supply, wake and states benches is met at every corner. Of the stretch rows, gain misses 8 dB at slow_hot, and EVM and leakage are met.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - i_on_ma
     - 19.01
     - 19.20
     - 19.46
     - at most 30
   * - i_off_ua
     - 0.00022
     - 0.027
     - 0.00035
     - at most 20
   * - veb_sleep_v
     - 0.325
     - 0.423
     - 0.155
     - at most 1.6
   * - t_wake_ns at 3.3 V
     - 4.98
     - 5.81
     - 4.23
     - at most 20
   * - t_wake_ns at 3.0 V
     - 5.52
     - 7.01
     - 4.57
     - at most 20
   * - t_wake_ns at 3.6 V
     - 4.65
     - 5.19
     - 4.11
     - at most 20
   * - f_tank_ghz
     - 24.12
     - 22.84
     - 25.41
     - 21.7 to 26.5
   * - pout_dbm, least state
     - 2.95
     - 1.17
     - 3.72
     - at least 0
   * - gain_db, least state
     - 8.95
     - 7.17
     - 9.72
     - at least 8 (stretch)
   * - vce_min_v at 3.3 V
     - 0.581
     - 0.594
     - 0.582
     - at least 0.35
   * - vce_min_v at 3.0 V
     - 0.576
     - 0.591
     - 0.576
     - at least 0.35
   * - vce_min_v at 3.6 V
     - 0.589
     - 0.602
     - 0.590
     - at least 0.35
   * - vce_max_v at 3.3 V
     - 1.221
     - 1.105
     - 1.303
     - at most 1.6
   * - vce_max_v at 3.0 V
     - 1.197
     - 1.071
     - 1.281
     - at most 1.6
   * - vce_max_v at 3.6 V
     - 1.242
     - 1.127
     - 1.324
     - at most 1.6
   * - evm_pct
     - 0.43
     - 0.43
     - 0.47
     - at most 10 (stretch)
   * - vce_switch_v at 3.0, 3.3, 3.6 V
     - 1.404, 1.406, 1.470
     - 1.377, 1.362, 1.507
     - 1.463, 1.464, 1.552
     - at most 1.6
   * - veb_switch_v at 3.0, 3.3, 3.6 V
     - -0.022, -0.029, -0.035
     - 0.104, 0.096, 0.089
     - -0.105, -0.111, -0.116
     - at most 1.6

The four states give the same power within 0.003 dB at each corner and lie within 0.6 degrees of 90 degrees apart. At the typical corner the output is 628.2 mV across the load in states 0 and 2 and 628.4 mV in states 1 and 3, 2.95 dBm, and the fitted constellation has an EVM of 0.43 percent.

The leak bench gave leak_dbc from -53.72 to -27.85 dBc over its 40 samples at the typical corner, median -37.63 dBc and mean -38.76 dBc, with 4 samples above -30 dBc, all within -25 dBc.

The bias_cap_x10 fault, which makes ``cdecouple`` 60 pF, raises the wake time to 43.0 to 56.6 ns over the corners, and the double_tuned_load fault, which doubles ``TANK_TRIM``, moves the tank to 16.1 to 17.9 GHz. Both are caught.

Bias levels at 3.3 V, from the enabled operating point of the supply bench, with the lo0/lo180 cell selected:

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - slow_hot
     - fast_cold
   * - quad bases
     - 3.150 V
     - 3.148 V
     - 3.149 V
   * - quad emitters (t1_0)
     - 2.337 V
     - 2.406 V
     - 2.285 V
   * - data emitters (tail_0)
     - 1.457 V
     - 1.528 V
     - 1.411 V
   * - cell-select emitters
     - 0.756 V
     - 0.827 V
     - 0.710 V
   * - tail emitters
     - 0.299 V
     - 0.332 V
     - 0.279 V

Tail current from the same bench, which the stretch row tail_hold holds within 10 percent of 15 mA:

.. list-table::
   :header-rows: 1

   * - vcc
     - tt
     - slow_hot
     - fast_cold
   * - 3.0 V
     - 14.52 mA
     - 14.17 mA
     - 15.00 mA
   * - 3.3 V
     - 14.97 mA
     - 15.08 mA
     - 15.35 mA
   * - 3.6 V
     - 15.27 mA
     - 15.48 mA
     - 15.62 mA

The tail spans 14.17 to 15.62 mA, -5.5 to +4.1 percent of 15 mA. The least headroom is at 3.0 V fast_cold, where the cell-select device keeps 0.40 V and the tail 0.44 V. In the enabled operating point the largest VCE of any npn13G2 is 1.55 V, at 3.6 V fast_cold.

The sign-off run took 9 min 30 s on the eight cores of this machine. ``.ci/run`` on a clean clone of commit e76fa2a, held to two cores with ``taskset -c 0,1``, took 20 min 31 s, of which the spec check, which runs every bench, took 812 s. The states and leak benches are 9 and 40 runs of about 20 s and 14 s of one core each (timed with ``/usr/bin/time`` on single runs), about 740 s of one core, so about 6 min of the two-core run.

Not covered here
----------------

The layout of the block is not drawn, so every row stays open on the extracted netlist. The even-mode inductors keep the thesis's starting value and have not been set by simulation. The states bench measures vce_max_v on the four quad transistors of the selected cell only, whose idle pair's tail floats up, and the leak bench checks the leakage of the four held states, not of the switching waveform. The quad runs at 0.375 mA per emitter, and its four devices per transistor put about four times the first plan's capacitance on the outputs and on the LO inputs (P1). The tuned load resonates the outputs, and the LO drive at -6 dBm has not yet been simulated against the larger input capacitance. The wiring of the layout will add capacitance to the output nodes and the quad tails that the spirals are not sized for yet. The A levels follow vcc, which the CML drivers of the next release must provide.
