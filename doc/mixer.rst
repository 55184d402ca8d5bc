Mixer block
===========

The mixer block follows thesis figure 3.4. Two kemiq_gilbert cells share the outputs, the first on lo0 and lo180 with its data pair on a0p and a0n, the second on lo90 and lo270 with a90p and a90n. The cell-select pair steers the tail into one of them, bp into the first and bn into the second, so exactly one quad carries the tail in a held state. The block is written as two schematics by ``kemiq mixer``: ``kemiq_mixer_core``, which holds every device but the spiral turns and brings the spiral terminals out as ports, and ``kemiq_mixer``, which adds the tuned load and the four even-mode inductors as the kit's inductor3 and inductor2 devices. Both are judged on their schematics until their layout is drawn.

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
     - CML, 1.0 V and 1.6 V below vcc (high and low), each driven through 100 ohm
   * - bp, bn
     - input
     - CML, 1.6 V and 1.0 V above vss (high and low), each driven through 100 ohm
   * - outp, outn
     - output
     - differential into 100 ohm, DC at vcc through the tuned load

The A levels follow vcc because the data devices sit between the quad emitters, which follow vcc, and the cell-select collectors. The B levels are referred to ground because the tail below the cell-select pair needs a fixed headroom. With these levels the largest collector-emitter voltage of any npn13G2 stays under 1.6 V over the corners and the supply range in the enabled state, including the devices of the cell that is not selected. Driven from a lower impedance with lead inductance, such as an emitter follower or a 50 ohm CML output, the conducting data pair oscillates.

Circuit
-------

Every transistor in the signal path and the tail is an npn13G2 with Nx = 10, several in parallel so that the devices' own contacts carry their DC within the current-density rule (design review P1). A data, cell-select or tail transistor carries the whole tail and is three devices. A quad transistor is two devices, because its pair splits the tail whether the LO runs or stops, so its DC is half the tail (design review W6). Each output node then holds the collectors of eight quad devices, four from each Gilbert cell, and the conducting quad device runs at about 0.75 mA per emitter at the LO crest. The tail has a 20 ohm rppd in its emitters, drawn as 24 bars of 2 um in parallel (m=24). The bars are sized for their head contacts, which are the tighter limit. Each head of a 2 um bar holds five contacts of 0.3 mA, which carry 0.81 mA derated to 125 °C, so 18.75 mA needs 24 bars where the rppd rating alone would need 15.

The tail current comes from a reference that mirrors into the tail through a 1 to 30 emitter ratio, with 600 ohm and 20 ohm of degeneration and a thick-oxide NMOS follower as beta helper. The reference current is (k VBE + PTAT)/R. A PTAT core (npn13G2 of Nx = 1 and Nx = 8 with 269 ohm, a thick-oxide PMOS mirror, start-up through 100 kohm and two kick capacitors) drives 2.5 times its current through a 560 ohm drop onto a VBE multiplier (6.6 kohm over 10 kohm), and the sum is turned into a current by an npn13G2 over 1.76 kohm. At the typical corner the reference voltage across that resistor is 0.90 V, of which 0.34 V is the PTAT drop (38 percent). That share, against the weak temperature slope of VBE at the hbt corners and the rppd corners, holds the tail within 6 percent of its nominal over the three corners and 3.0 to 3.6 V. The resistor was 1.8 kohm until the tail resistor's bars were reshaped for their head contacts (24 bars of 3.435 um in place of 15 of 2.045 um). The shorter bars had held the tail a little higher at slow_hot, and with the new ones pout_lscale fell from 0.02 to -0.03 dBm at slow_hot with every spiral 7 percent low (the states bench on the schematic at that corner alone, both netlists, 2026-12-21). At 1.76 kohm, 2.3 percent lower, the tail rises by 1.3 to 2.1 percent, pout_lscale reads 0.12 dBm there, and the tail stays within 14.26 to 16.07 mA over the corners and the supply range (``signoff run --only spec`` on the netlist of commit e575a2b, 2026-12-21). Cascodes biased by two diodes, each with 1 kohm of rppd above it (``rgate_drop`` over the PTAT core's cascode, and the drops over the reference cascode and the V-to-I device), keep the reference's npn13G2 within 1.6 V over the crossings of the operating range (Crossings).

The beta helper drives the tail bases through 250 ohm, and ``cdecouple`` (6 pF) decouples them. This is the capacitor of design review M2. In a wake run at slow_hot and 3.0 V the tail bases approach their final level with a time constant of 1.84 ns, fitted from 20 to 2 percent of the remaining step, after the reference and the helper have settled within 2.2 ns of en (the wake bench's deck with the tail base, helper and reference nodes written out, 2026-12-20).

The quad bases sit at 0.955 vcc from a 150 ohm and 3.15 kohm divider decoupled by 2 pF, and each quad base takes its LO through a 1 pF cap_cmim and its bias through 500 ohm.

Keepers of 50 kohm from each quad tail and 30 kohm from each cell tail to two nodes that en switches to ground hold the tails of the idle devices near their conducting level. In a switching run of the states bench at the typical corner before they were added (2026-12-20), the off data device reached 1.71 V of VCE and the idle cell-select device 1.58 V, against 1.6 V. The keepers draw about 0.3 mA in all and nothing in sleep.

An inverter makes en_b from en. With en low, a 200 um thick-oxide PMOS cuts the reference's supply rail, NMOS switches pull the rail, the tail bases and the reference's high-impedance nodes to ground, and the divider's NMOS opens its ground leg, so the quad bases rest at vcc (design review R5). No branch carries current in sleep beyond leakage.

kemiq_mixer adds the spirals that ``kemiq mixer`` sizes through the equation crate and the spiral model (Equation engine, Tuned load and Even-mode inductor), with the output wiring of the extracted kemiq_gilbert on the node. The tuned load is a centre-tapped inductor3 across outp and outn with vcc at its tap (w = 3.9 um, d = 41.51 um, two turns, 368.03 pH, Q 16.09) and an inductor2 from outp to outn in parallel with it (w = 3.9 um, d = 74.22 um, two turns, 695.15 pH, Q 22.57), 240.63 pH from outp to outn together. An even-mode inductor runs from each of the four quad tails (inductor2, w = 2 um, d = 80.6 um, two turns, 832.4 pH) to a node of its own decoupled by a 2 pF cap_cmim, so that no DC flows through it (design review M1). The schematic carries the d that the kit's LVS deck measures (41.536 um, 74.246 um and 80.62 um). With vcc at the tap, no vcc strap lies in the differential loop of the tank (design review W4), and the inductor2 joins the two outputs directly. Two turns keep the closed forms of the spiral model within about 8 percent of each other (W5).

Each half of the tuned load carries the DC of its side, which is half the tail in every held state, because the conducting quad pair splits the tail between outp and outn. The sizing takes it with the tail factor of 1.25 as 9.375 mA. Derated to 125 °C, TopMetal2 then needs a width of 1.09 um and TopVia2 two cuts per side. The PCell draws round((w + 0.06)/1.96 - 0.5) TopVia2 per side at each crossing, so the sizing keeps w at 3.9 um or more, where that count is two. The vcc lead at the tap carries both sides' DC, 18.75 mA, which the current-density check of a spiral cell does not yet judge (``doc/current_density.rst``).

The inductor2 carries no DC, because outp and outn sit at the same DC level. It is there because the inductor3 alone cannot be small enough. The node on each output holds 361.61 fF (below), which asks 240.7 pH from outp to outn, while the least two-turn inductor3 with two TopVia2 per side gives 368.03 pH. The generator therefore keeps that least inductor3 for the DC and sizes the inductor2 for the rest in parallel, with a Q at least that of the inductor3. Where the node is small enough for the inductor3 alone, as on the schematic without wiring, it sizes one inductor3 and no inductor2.

In every held state one quad transistor on each output conducts and three are idle: the partner pair of the selected cell and both pairs of the other cell. The sizing therefore takes the output capacitance from Z11 of one npn13G2 at 3.75 mA and 1.2 V, 27.45 fF, for the conducting transistor (54.89 fF for two devices) and at 30 uA, 21.79 fF, for each idle one (43.59 fF). The keepers leave about 10 uA in an idle device, and the capacitance moves by 0.2 fF between 30 and 100 uA. The devices put 185.66 fF on each output. ``kemiq mixer`` adds the wiring of both extracted kemiq_gilbert cells on the output, 69.10 fF each with the capacitor to the other output counted twice (``signoff extract`` of the signed-off cell), and a quarter of the inductor3's plate and half of the inductor2's, 10.05 fF and 27.69 fF, for 361.61 fF in all. The drawn pair resonates it at 24.129 GHz by hand.

The account replaces the factor ``TANK_TRIM`` (1.235) of earlier builds, which took the formula's node as four conducting transistors, 219.6 fF, and set the tank with the states bench. With the centre-tapped inductor3 of 465.06 pH that those builds drew, the schematic's tank sat at 24.17 GHz at the typical corner (``signoff run signoff/kemiq.toml --only spec`` at commit c0f9750), which is 186.5 fF per side. The account gives 185.66 fF, 0.5 percent less. On the extracted Gilbert cells the same spiral gave 18.25 GHz, 327.2 fF per side, against 323.9 fF by the account, 1.0 percent less (the study below at commit c0f9750). What the factor held was therefore the idle transistors' smaller capacitance.

Benches
-------

Every bench drives the LO pairs and the A and B inputs as the ports table gives and loads the outputs with 100 ohm. ``signoff`` runs them on the schematic at the three corners with one thread per run.

``benches/supply.sp`` runs an operating point with en high and prints i_on_ma, the current from vcc, en and the A and B sources, the tail current, the bias levels and the largest VCE of any npn13G2. A second operating point with en low prints i_off_ua. A 2 ns .tran in sleep with the LO running prints veb_sleep_v, the largest v(emitter) - v(base) of any npn13G2. The bench lists every base-emitter and collector-emitter pair, which the cargo test ``supply_bench_probes_every_base_emitter_junction`` holds against the netlist. The operating points use .nodeset, because the PTAT core has a second operating point with no current.

``benches/wake.sp`` raises en at 2 ns with the LO running and runs 35 ns at a 2 ps step, five times the wake time of the slowest corner. It then compares the rms output of the last two groups of 40 carrier periods, and where they differ by more than 0.01 dB, a tenth of the spread that the measurement accepts, it runs the record again to 130 ns, in which a tenfold wake time constant settles. Only the bias_cap_x10 fault takes that second run. The deck writes en and the differential output of the record that counts. ``kemiq measure wake`` demodulates the carrier over each whole period, takes the settled amplitude from the last 40 periods and prints t_wake_ns, from en's 50 percent crossing to the end of the last period more than 1 dB from the settled amplitude. A waveform whose last 40 periods spread by more than 0.1 dB is refused as not settled. Its tests check the figure against 2.219 tau for an exponential envelope.

``benches/states.sp`` first runs an .ac of 61 points with a 1 A current into outp and out of outn, the design load in place, and prints f_tank_ghz where the phase of v(outp) - v(outn) crosses zero between 15 and 45 GHz. The range reaches 45 GHz because the schematic, which lacks the Gilbert cells' wiring, resonates above 30 GHz. It then holds each of the four states for 1 ns at a 0.75 ps step with the LO running and writes the differential output and the VCE and collector current of the quad transistors of the selected cell. ``kemiq measure states`` takes the carrier phasor of the output over the last 5 whole periods, from 0.79 ns on, and prints pout_dbm and gain_db for each state, vce_min_v (the smallest VCE of whichever quad transistor of the conducting pair carries more current), vce_max_v (the largest VCE of the four quad transistors of the selected cell), and the EVM and leakage of the four phasors against an ideal QPSK constellation fitted in gain and phase. Its tests check the power against a hand calculation and the EVM and leakage against constellations with a known offset and a known phase error. The four states are 0, 90, 180 and 270 degrees: bp high with both A positive, bn high with both A positive, bp high with both A negative, and bn high with both A negative. Last, A and B step through the four states with 50 ps edges, 1 ns apart, at a 2 ps step, and the bench prints the largest VCE and the largest reverse VBE of any npn13G2 over that run. 50 ps is the shortest edge that the datasheet will state.

``benches/leak.sp`` holds the four states for 1.2 ns each at a 1 ps step and prints leak_dbc through ``kemiq measure states --only leak`` over the last 5 periods, the same measurement as the states bench. ``signoff`` runs it at the typical corner for 40 mismatch samples with fixed seeds. An operating point and an .ac per held state, which the architecture allows in place of the .tran, gave leakage 4.6 to 6.6 dB above the .tran method at the first ten seeds (seed 1 at -23.7 dBc against -29.3 dBc, 2026-12-21), so the bench keeps the .tran.

Each bench ends with ngspice's ``rusage time``, whose total analysis time is the run's CPU seconds. ``benches/study/run_times.py`` tabulates them for every bench run of a sign-off run and of its faults.

Short forms
-----------

Sign-off runs short forms of the wake, states and leak benches, so that CI fits its time on two cores. Their full forms, the decks as they were before, are kept as ``benches/study/wake_full.sp``, ``states_full.sp`` and ``leak_full.sp``, which ``benches/study/full_forms.toml`` names as benches. ``benches/study/short_forms.sh`` runs both forms with ``signoff sim`` on the schematic, wake and states at tt and slow_hot at 3.3 V and leak at tt for the first ten fixed seeds, and ``benches/study/compare_forms.py`` compares every printed figure run by run. It fails on a difference over its limit and on any run or figure of the full form that the short form lacks.

Its run on 2026-12-21 on the tree of commit 560fd4a gave these largest differences, short form less full form, all within their limits:

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference
     - Where
     - Limit
   * - t_wake_ns
     - +0.042 ns
     - tt (slow_hot +0.041 ns)
     - 0.2 ns
   * - pout_dbm, each state
     - -0.033 dB
     - slow_hot (tt -0.024 dB)
     - 0.05 dB
   * - f_tank_ghz
     - +0.001 GHz
     - slow_hot
     - 0.05 GHz
   * - vce_min_v
     - +0.3 mV
     - slow_hot
     - 5 mV
   * - vce_max_v
     - -1.8 mV
     - slow_hot
     - 5 mV
   * - vce_switch_v, veb_switch_v
     - -1.7 mV, -1.3 mV
     - slow_hot, tt
     - 5 mV
   * - leak_dbc, ten seeds
     - -0.043 dB
     - seed 6
     - 0.5 dB

The same comparison was run on 2026-12-21 beyond the study's points, with the decks of commit 560fd4a less their ``rusage`` lines. The states bench at all three corners and 3.0, 3.3 and 3.6 V stays within the limits (largest pout_dbm difference -0.034 dB at slow_hot and 3.6 V, vce_max_v -2.4 mV at fast_cold and 3.6 V). The wake bench at 3.0 V and 3.6 V and at fast_cold differs by 0.041 ns at most. Under the bias_cap_x10 fault, applied to a copy of the netlist with ``cdecouple`` ten times larger, the wake bench takes its second run and gives the full form's 50.20 ns at tt and 56.96 ns at slow_hot. With the tuned load enlarged in a copy of the netlist, the 41-point .ac puts the tank at 17.025 GHz, as the 401-point one does, so the tank row still catches the double_tuned_load fault. The leak bench over all 40 seeds differs by 0.34 dB at most (seed 28, at -50.7 dBc). A leak deck of 0.6 ns per state met the ten-seed comparison but missed seed 28 by 1.38 dB, so the bench keeps 1.2 ns.

Both forms' .ac was widened from 35 to 45 GHz at commit cff267c, at the same step (0.5 GHz in the short form, 0.05 GHz in the full form), so that the schematic's tank stays in range. The comparison above was run before that change and has not been repeated since.

The full forms themselves have not settled in carrier power. At tt the last 5 periods of a 2.1 ns state read 4.909 dBm against 4.906 dBm over the last 20, and the 1 ns record of the short form reads up to 0.034 dB below the full form for that reason, except at slow_hot and 3.0 V, where it reads 0.010 dB above.

Results
-------

Since commit cff267c the tuned load is sized on the extracted Gilbert cells, and the tank and output power of the design are the study's (On the extracted Gilbert cells). On the schematic, which lacks the cells' wiring, ``.ci/run`` on a clean clone of commit cff267c on 2026-12-21 (the cff267c run) meets every row but tank and tank_lscale. The tank sits at 31.89 to 35.43 GHz, above the carrier, so the schematic's output power falls to 0.80 dBm at slow_hot and to 0.02 dBm at slow_hot with lscale at 0.93, which still meets the pout_lscale row. The other schematic figures of that run are vce_min_v 0.610 V at least and vce_max_v 1.298 V at most over the supply range, vce_switch_v 1.552 V at most, the wake at 7.18 ns at most, 19.46 mA on, and the worst leakage sample at -28.18 dBc. The table below belongs to the earlier tuned loads, sized on the schematic.

The figures come from ``make views size`` followed by ``signoff run signoff/kemiq.toml --only spec,faults -j 4`` on 2026-12-20 at commit 6c7a550 (the mixer sign-off run), in which ``signoff`` judged every row on the schematic of kemiq_mixer. The same commands with ``--only spec`` at commit 8cc6a2c, which differs only in its fault patches, pending list and documents, gave the same values. Every row of the supply, wake and states benches is met at every corner, and so are the stretch rows gain, EVM, leakage and tail_hold. They are the full forms' figures. The sign-off run now takes the short forms (Short forms), and the two-core run at commit 560fd4a (Time budget) meets every row on the schematic again, with the worst leakage sample at -26.93 dBc, the least output power at 4.03 dBm and the longest wake at 7.14 ns. With the centre-tapped tuned load, ``signoff run signoff/kemiq.toml --only spec`` at commit c0f9750 meets every row on the schematic: the tank at 22.87 to 25.46 GHz, the least output power 4.19 dBm at slow_hot, vce_min_v down to 0.451 V and vce_max_v up to 1.390 V over the supply range, the worst leakage sample at -26.76 dBc (median -33.00 dBc) and EVM at most 0.46 percent.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - i_on_ma
     - 19.01
     - 19.19
     - 19.46
     - at most 30
   * - i_off_ua
     - 0.00016
     - 0.020
     - 0.00030
     - at most 20
   * - veb_sleep_v
     - 0.325
     - 0.423
     - 0.154
     - at most 1.6
   * - t_wake_ns at 3.3 V
     - 5.10
     - 5.89
     - 4.23
     - at most 20
   * - t_wake_ns at 3.0 V
     - 5.56
     - 7.09
     - 4.52
     - at most 20
   * - t_wake_ns at 3.6 V
     - 4.65
     - 5.27
     - 4.07
     - at most 20
   * - f_tank_ghz
     - 24.12
     - 22.82
     - 25.43
     - 21.7 to 26.5
   * - pout_dbm, least state
     - 4.91
     - 4.06
     - 5.39
     - at least 0
   * - gain_db, least state
     - 10.91
     - 10.06
     - 11.39
     - at least 8 (stretch)
   * - vce_min_v at 3.3 V
     - 0.468
     - 0.487
     - 0.460
     - at least 0.35
   * - vce_min_v at 3.0 V
     - 0.464
     - 0.487
     - 0.456
     - at least 0.35
   * - vce_min_v at 3.6 V
     - 0.474
     - 0.493
     - 0.467
     - at least 0.35
   * - vce_max_v at 3.3 V
     - 1.288
     - 1.202
     - 1.361
     - at most 1.6
   * - vce_max_v at 3.0 V
     - 1.262
     - 1.160
     - 1.336
     - at most 1.6
   * - vce_max_v at 3.6 V
     - 1.311
     - 1.227
     - 1.382
     - at most 1.6
   * - evm_pct
     - 0.42
     - 0.41
     - 0.48
     - at most 10 (stretch)
   * - vce_switch_v at 3.0, 3.3, 3.6 V
     - 1.404, 1.406, 1.470
     - 1.389, 1.374, 1.507
     - 1.463, 1.464, 1.552
     - at most 1.6
   * - veb_switch_v at 3.0, 3.3, 3.6 V
     - -0.022, -0.029, -0.035
     - 0.105, 0.096, 0.089
     - -0.105, -0.111, -0.116
     - at most 1.6

The tank sits at 24.10 to 24.15 GHz at the typical corner over 3.0 to 3.6 V, 22.80 to 22.85 GHz at slow_hot and 25.40 to 25.45 GHz at fast_cold. The four states give the same power within 0.006 dB at each corner and lie within 0.6 degrees of 90 degrees apart. At the typical corner the output is 786.7 mV across the load in states 0 and 2 and 787.1 mV in states 1 and 3, 4.91 dBm, and the fitted constellation has an EVM of 0.42 percent. Against the four-device quad, the smaller output capacitance raises the output power by 1.7 to 2.9 dB over the corners and lowers the least VCE of the conducting quad device by about 0.1 V, to 0.456 V at 3.0 V fast_cold.

The leak bench gave leak_dbc from -55.65 to -26.91 dBc over its 40 samples at the typical corner, median -33.14 dBc and mean -34.74 dBc, with 6 samples above -30 dBc, all within -25 dBc. The worst sample keeps 1.9 dB of margin.

The bias_cap_x10 fault, which makes ``cdecouple`` 60 pF, raises the wake time to 43.0 to 57.0 ns over the corners, and the double_tuned_load fault, which then doubled ``TANK_TRIM``, moved the tank to 16.4 to 18.3 GHz. Both were caught, as are the four faults of the equation crate and the spiral cells. Run alone with ``--only faults``, the faults check first repeats the whole spec check on one core as its clean reference, which ran past the 60 minutes that ``signoff`` allows it on four shared cores, so the faults are run together with the spec check.

Bias levels at 3.3 V, from the enabled operating point of the supply bench, with the lo0/lo180 cell selected:

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - slow_hot
     - fast_cold
   * - quad bases
     - 3.150 V
     - 3.147 V
     - 3.149 V
   * - quad emitters (t1_0)
     - 2.313 V
     - 2.373 V
     - 2.267 V
   * - data emitters (tail_0)
     - 1.456 V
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


Spiral inductance band
----------------------

Every spiral of the block takes the deck's parameter lscale (``doc/spiral_model.rst``), which every bench sets to 1. The rows tank_lscale and pout_lscale run the states bench with lscale at 0.93 and 1.07 at every corner, because the closed forms of the spiral model agree only within about 7 percent for spirals of two turns and more (design review W5). Before commit cff267c the rows were met on the schematic. The run of ``signoff sim signoff/kemiq.toml states --at lscale=0.93,1.07 --at vdd=3.3 --schematic`` at commit 08c14ac on 2026-12-21, with the tuned load still an inductor2 from vcc to each output, and ``signoff run signoff/kemiq.toml --only spec`` at commit c0f9750 on the same day, with the centre-tapped inductor3, gave:

.. list-table::
   :header-rows: 1

   * - Tuned load, lscale
     - f_tank_ghz tt, slow_hot, fast_cold
     - least pout_dbm tt, slow_hot, fast_cold
   * - inductor2, 0.93
     - 25.03, 23.67, 26.37
     - 4.70, 3.95, 5.11
   * - inductor2, 1.07
     - 23.31, 22.05, 24.57
     - 4.98, 4.03, 5.56
   * - inductor3, 0.93
     - 25.07, 23.73, 26.41
     - 4.87, 4.14, 5.27
   * - inductor3, 1.07
     - 23.35, 22.10, 24.60
     - 5.13, 4.17, 5.70

The tank follows 1/sqrt(lscale): 24.165 GHz at tt with the inductor3 moves to 25.06 GHz and 23.36 GHz by hand. At fast_cold with the inductance 7 percent low the tank is 0.09 GHz inside its 26.5 GHz limit, and at slow_hot with it 7 percent high 0.40 GHz inside 21.7 GHz, so the tank window holds the band on the schematic with little to spare at either end.

The table and the paragraph above belong to the tuned loads that were sized on the schematic, before commit cff267c. Since then the schematic's tank lies above the tank row at every lscale, and the band is judged on the extracted Gilbert cells (next section), where it holds with 0.89 GHz to spare at the top and 0.90 GHz at the bottom.

On the extracted Gilbert cells
------------------------------

The tuned load is sized for the block with the extracted Gilbert cells in it, which the schematic cannot show, so the tank and output power are judged on that netlist. ``benches/extracted_cells.sh``, which ``make test`` runs, extracts the signed-off kemiq_gilbert with ``signoff extract``, gives its devices the schematic's names by their nets so that the bench's probes find them, and runs the states bench on kemiq_mixer with that netlist in both cells and each spiral's plate capacitance at its terminals (``build/kemiq_mixer_plates.spice``, as the assembled extracted netlist will carry it). It runs every corner at 3.3 V with lscale at 0.93, 1 and 1.07. ``benches/judge_study.py`` holds f_tank_ghz and the least pout_dbm of the four states to the tank and pout rows of the specification at every lscale, pout_dbm at slow_hot and lscale 1 to 1.5 dB above the pout row, and the tank at tt and lscale 1 to the hand figure that ``kemiq mixer`` writes into ``build/tank_hand.txt``, within 3 percent. A miss fails ``make test`` unless ``signoff/pending`` holds it as a row own:study:FIGURE. Its tests cover a case just past each limit at each lscale, the hand figure just inside and just outside 3 percent on either side, the least state in either order, a held and an unheld miss, and a missing, duplicated or garbled run, figure, limits file, pending list or hand file.

The run of the study in ``make test`` at commit cff267c gave these figures (3.3 V):

.. list-table::
   :header-rows: 1

   * - Figure, lscale
     - tt
     - slow_hot
     - fast_cold
   * - f_tank_ghz, 1
     - 24.07
     - 23.39
     - 24.70
   * - f_tank_ghz, 0.93
     - 24.96
     - 24.26
     - 25.61
   * - f_tank_ghz, 1.07
     - 23.26
     - 22.60
     - 23.87
   * - least pout_dbm, 1
     - 4.53
     - 3.50
     - 5.09
   * - least pout_dbm, 0.93
     - 4.20
     - 3.38
     - 4.62
   * - least pout_dbm, 1.07
     - 4.61
     - 3.42
     - 5.33
   * - vce_min_v, 1
     - 0.509
     - 0.522
     - 0.506
   * - vce_max_v, 1
     - 1.289
     - 1.199
     - 1.356
   * - evm_pct, 1
     - 0.38
     - 0.47
     - 0.39

Every figure meets its row. The output power at slow_hot keeps 2.00 dB above the 1.5 dB margin, and the tank keeps 0.89 GHz to the top of its row (fast_cold, lscale 0.93) and 0.90 GHz to the bottom (slow_hot, lscale 1.07). The hand figure is 24.129 GHz, and the study's 24.069 GHz lies 0.25 percent below it. Under the double_tuned_load fault the study gives 16.97 GHz against 17.07 GHz by hand, 0.55 percent below.

Three ways of bringing the tank to the carrier on these cells were tried on 2026-12-21, each with the states bench on the extracted cells at the three corners and 3.3 V, and the third was kept. The first, on the tree of commit db80f81, sized one centre-tapped inductor3 with the output capacitance from Z11 scaled by 0.80 and the cells' wiring on the node. It asked for 277.3 pH from outp to outn and refused, because the least two-turn inductor3 with two TopVia2 per side is 368.03 pH. The second drew that least inductor3 with its plate at its terminals, in a copy of the block's netlist on the tree of commit 0528f10. The tank came to 20.21 GHz at tt, 19.58 GHz at slow_hot and 20.79 GHz at fast_cold, below the tank row, with 2.05 dBm at slow_hot. The third, in the same way, put a two-turn inductor2 of 667.35 pH and its plate across outp and outn beside that inductor3. It gave 24.27, 23.58 and 24.90 GHz and 3.48 dBm at slow_hot. Two inductor3 of 496.59 pH in parallel, tried alongside it, gave 24.19, 23.47 and 24.84 GHz and 3.59 dBm, but double the vcc feeds and centre taps that the layout must carry. The generator now sizes the third form from the equations (Tuned load), without the figures of these trials. The inductor2 of 695.15 pH lies above the 150 to 500 pH over which the spiral model's closed forms were compared with each other (``doc/spiral_model.rst``), so the 7 percent band of the lscale rows is not shown for it.

The schematic lacks the cells' wiring, 138.2 fF of the 361.61 fF on each output, so its tank sits at 31.89 to 35.43 GHz (30.82 to 36.75 GHz over lscale) in ``signoff``'s spec check, above the tank row. The rows tank and tank_lscale therefore stand in ``signoff/pending`` under kemiq:spec:tank* until the block is extracted whole, and the double_tuned_load fault is judged by this study instead of the tank row. The other rows of the states bench are still met on the schematic, where the tank above the carrier costs output power (the stretch row gain misses there, 6.80 dB at slow_hot against 8 dB).

Crossings
---------

The three corners of the specification leave the operating range's other extremes unrun, so ``benches/study/crossings.py`` runs the supply, wake and states benches once more, outside CI, at its crossings: slow and cold (MOS ss, resistors, capacitors and HBT wcs, -40 °C), fast and hot (ff, bcs, 125 °C), and resistors and capacitors at one extreme against the transistors at the other (res and cap wcs with HBT bcs and MOS ff, res and cap bcs with HBT wcs and MOS ss), each at -40 and 125 °C. Every crossing runs at 3.0 and 3.6 V, with the extracted Gilbert cells and the spirals' plates of the study above in place. The script writes every figure of every run into a table and marks each miss of a row of the specification. It fails on a run that printed no figure or a figure it cannot read, and on a run whose log shows that ngspice reached no operating point. Its tests (``tests/crossings_test.py``, in ``make test``) cover a run with a blank or garbled figure, a failed run, an operating point recovered after failed gmin stepping, which is no failure, a case just past each limit, and a range judged by its worse end in either order.

The first run, on 2026-12-21 on the tree of commit 4c44621, met every binding row at every crossing but two. At 3.6 V with the resistors and capacitors slow and the transistors fast, the PTAT core's cascode between the nodes gate and wide_collector reached 1.611 V of VCE at -40 °C and 1.605 V at 125 °C, against 1.6 V (switch_vce and the supply bench's largest VCE). At 3.6 V with the resistors and capacitors fast and the transistors slow at 125 °C, ngspice found no operating point for the supply and states benches. The conducting quad device kept 0.366 V of VCE at fast and hot, so the 0.334 V seen on the schematic at commit ad875b4 no longer occurs.

The cascode now takes its collector through 1 kohm of rppd (``rgate_drop``), as the reference cascode and the V-to-I device above it do, which lowers its VCE by the drop of the PTAT current across it. The run after that change, on the same day on the tree of commit 213741d, gave the table below. Every figure of every run is in ``doc/crossings.txt``, which the script wrote.

.. list-table::
   :header-rows: 1

   * - Crossing
     - V
     - i_tail_ma
     - vce_on_max_v
     - t_wake_ns
     - f_tank_ghz
     - least pout_dbm
     - vce_min_v
     - vce_max_v
     - vce_switch_v
   * - slow cold
     - 3.0
     - 12.56
     - 1.488
     - 6.846
     - 23.64
     - 3.169
     - 0.6087
     - 1.279
     - 1.488
   * - slow cold
     - 3.6
     - 13.24
     - 1.49
     - 5.851
     - 23.66
     - 3.599
     - 0.6216
     - 1.324
     - 1.49
   * - fast hot
     - 3.0
     - 17.22
     - 1.277
     - 4.4
     - 24.45
     - 5.425
     - 0.3732
     - 1.229
     - 1.38
   * - fast hot
     - 3.6
     - 18.14
     - 1.28
     - 3.488
     - 24.48
     - 5.84
     - 0.3826
     - 1.279
     - 1.488
   * - rc slow devices fast cold
     - 3.0
     - 12.51
     - 1.455
     - 6.389
     - 24.72
     - 3.511
     - 0.5503
     - 1.273
     - 1.455
   * - rc slow devices fast cold
     - 3.6
     - 12.98
     - 1.457
     - 5.892
     - 24.75
     - 3.811
     - 0.5659
     - 1.312
     - 1.457
   * - rc slow devices fast hot
     - 3.0
     - 14.37
     - 1.262
     - 5.975
     - 24.48
     - 4.085
     - 0.4156
     - 1.159
     - 1.378
   * - rc slow devices fast hot
     - 3.6
     - 14.99
     - 1.286
     - 5.104
     - 24.52
     - 4.429
     - 0.4294
     - 1.202
     - 1.49
   * - rc fast devices slow cold
     - 3.0
     - 14.93
     - 1.499
     - 5.104
     - 23.6
     - 4.449
     - 0.5701
     - 1.336
     - 1.499
   * - rc fast devices slow cold
     - 3.6
     - 16
     - 1.502
     - 4.027
     - 23.62
     - 5.002
     - 0.5768
     - 1.391
     - 1.502
   * - rc fast devices slow hot
     - 3.0
     - 16.02
     - 1.343
     - 5.312
     - 23.35
     - 3.767
     - 0.5033
     - 1.198
     - 1.364
   * - rc fast devices slow hot
     - 3.6
     - no value
     - no value
     - 3.737
     - no value
     - no value
     - no value
     - no value
     - no value

Every binding row is met at every crossing that converged. The largest VCE of any npn13G2 is 1.502 V (res and cap bcs, HBT wcs, MOS ss, -40 °C, 3.6 V), the least VCE of the conducting quad device 0.366 V (fast and hot at 3.0 V with every spiral inductance 7 percent high), the tank lies at 22.56 to 25.66 GHz and the least output power is 2.95 dBm. The stretch row tail_hold misses at slow and cold, fast and hot and with the transistors fast at -40 °C, with the tail between 12.51 and 18.14 mA against 13.5 to 16.5 mA.

The operating point at 3.6 V with the resistors and capacitors fast and the transistors slow at 125 °C stays missing, and ``signoff/pending`` lists it as own:crossings:rc_fast_devices_slow_hot. Three attempts were made on 2026-12-21, each on the supply bench's deck of that crossing: the deck without its .nodeset, the deck with ngspice's options gmin = 1e-10, rshunt = 1e9 with itl1 = 1000, method = gear, and gminsteps and srcsteps of 200 and of 1000, and the circuit with the cascode drop above. Each failed in the same way: dynamic and true gmin stepping and source stepping fail, the transient search for the operating point stops with its time step too small, and ngspice reports that its temperature limiting function, which its device models with self-heating call, received NaN. The block has an operating point there: on the deck of the first run, a DC sweep of vcc from 3.45 to 3.7 V, started from the point that converges at 3.45 V with the A and B levels of 3.45 V, passes 3.6 V smoothly with 23.8 mA from vcc. The miss is therefore ngspice's search from a cold start at that crossing, not a missing state of the circuit, but no deck without a nodeset tuned to it reaches the point.

The wake bench starts from sleep at every crossing, within 3.49 to 6.85 ns. Its deck sets the reference's nodes near the state with no current, so each run shows that the reference leaves that state. The fault ``no_start_up`` removes the start-up branch, the 100 kohm resistor and the two kick capacitors. With it the block still woke at all three corners and at 3.0 and 3.6 V, in 4.81 to 8.05 ns (``signoff sim signoff/kemiq.toml wake --schematic`` on a patched copy, 2026-12-21), so the wake row does not see a dead reference in simulation. The fault is kept and stands in ``signoff/pending`` as kemiq:faults:no_start_up. ``signoff`` does not simulate it either while the wake row stays open for the block without its layout, and says so in ``.ci/run`` on a clean clone of commit 213741d (2026-12-21), which met every row of the schematic as before, with the wake at 4.19 to 5.93 ns at 3.3 V and 3.99 to 7.18 ns over the supply range and switch_vce at 1.506 V at most.

Two kinds of warning appear in the logs. The r3_cmc model of rppd warns that V(i1,c) or V(i2,c) exceeds vmax on the LO bias, keeper and drop resistors. The kit's model card leaves vmax at the model's default of 9.9e9 V, and the SG13G2 Process Specification, section 2.8, gives no voltage limit for rppd. In the states runs of the study above at fast_cold and slow_hot and lscale 1, all 250 and all 71 such warnings fall between the start of an analysis and its first solution, 240 of the 250 during gmin stepping, and the runs at the typical corner, which need no gmin stepping, show none. The warnings thus come from the iterates of the operating-point search and say nothing of the converged circuit. ngspice's notes of failed dynamic gmin stepping at most corners are followed by true gmin or source stepping that completes, and only the crossing above ends without an operating point.

Core layout
-----------

``kemiq mixer`` draws ``kemiq_mixer_core`` (``crates/kemiq-gen/src/mixer_layout.rs``) from the same sizing as its schematic. The two kemiq_gilbert cells stand one above the other, 14 um apart, the lower one mirrored about the middle so that both cells' tail and t2 ports face the gap between them. Each output port reaches a TopMetal2 trunk 5 um wide beside the cells, outp on the left and outn on the right, and a tap at the middle of each trunk feeds a lead that runs down to the inductor3 terminals (outp, vcc and outn, 6 um apart) under the core and up to the inductor2 terminals over it. Both cells therefore reach each tap along the same length of trunk, and outp is an exact mirror image of outn. The vcc feed leaves the inductor3's centre tap on a TopVia2 array to a TopMetal1 bar under the left run. It takes as many rows of two TopVia2 as the whole tail and the bias cell's supply need, three with the committed bias currents, and the runs stand far enough below and above the cells for the bar to clear the t1 lead (``doc/current_density.rst``, kemiq_mixer_core today).

The select pairs, the tail devices and the tail resistor form ``kemiq_mixer_tail`` (``mixer_tail.rs``), a column of nine Nx = 10 devices right of the outn lead. Its collector ports for tail_0 and tail_90 are TopMetal1 pads in a gap between the select pairs, at the height of the gap between the Gilbert cells, so that each cell's tail port reaches its pad over a straight TopMetal1 lead at the whole tail. The tail resistor's 24 bars stand in three rows under the column. The t1 lead of each cell runs along its outer edge to an even-mode spiral terminal right of the core, the t2 lead through the gap to one left of it, and each even-mode capacitor stands beside its spiral's far terminal on a Metal1 frame with a substrate tie. The LO coupling capacitors and base resistors stand at the four outer corners, each reached from its quad base over Metal3 along the cell's outer edge, so that the LO lines of the two cells mirror each other.

Every other device of the bias network is in ``kemiq_mixer_bias`` (``doc/mixer_bias.rst``), one routed row placed left of the left even-mode spirals and mirrored so that its pins face the core. Its nets reach the core over Metal3 runs through the gap between the Gilbert cells, Metal4 lanes between the outn lead and the tail cell and Metal5 legs, each as wide as the channel's track for it, with a via stack sized for the net's current where it lands. The spiral terminals, every port of the schematic and the block's vss are labelled pins. Both sub-cells are also cells of the sign-off configuration.

``signoff run signoff/kemiq.toml --only drc,lvs,pex`` on the views of commit 1cd503a on 2026-12-21 passed drc, lvs and pex of kemiq_mixer_core, kemiq_mixer_tail and kemiq_mixer_bias, as one on those of commit 2ac533f had before the vcc feed grew and the reference resistor changed. It gave these areas:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area, um²
   * - kemiq_mixer_core
     - 294 060
   * - kemiq_mixer_bias
     - 60 862
   * - kemiq_mixer_tail
     - 6 877.5
   * - kemiq_gilbert, each
     - 3 738.3

The core's box is about 1 100 um wide, most of it the bias row and the runs to it, and the spiral sites keep each spiral one outer diameter from every other. The shorted_tail fault joins t2_0 to tail_0 with a TopMetal1 patch in the gap, and lvs of kemiq_mixer_core refuses it.

Extraction of the core
----------------------

``signoff extract signoff/kemiq.toml kemiq_mixer_core`` extracts the core with parasitics = "rc" into ``build/extracted/kemiq_mixer_core.spice``, one flat netlist that holds both Gilbert cells. Two checks hold that extraction against what the tuned load was sized on, the extracted kemiq_gilbert.

``kemiq core-wiring``, which ``make test`` prints after the sign-off run, sums every capacitor of the extracted core on outp and outn, on t1 and t2 of each cell and on the two cell tails, and prints each pair side by side. As in ``kemiq coupling``, the pieces NET__* of a net count as NET, and the capacitor between outp and outn, or between t1 and t2 of one cell, counts twice. Beside each figure it gives the Gilbert cells' share from ``build/extracted/kemiq_gilbert.spice``, two cells on each output and one on every other net, and the rest, which is the core's own wiring. It judges nothing, but a net without any capacitor or a netlist that cannot be read fails it. Its tests cover a netlist written by hand with outp larger than outn and the reverse, a missing net and a garbled line. On the views of commit 1cd503a it gave:

.. list-table::
   :header-rows: 1

   * - Net
     - Core, fF
     - Cells' share, fF
     - Core's own, fF
   * - outp
     - 164.06
     - 138.21
     - 25.86
   * - outn
     - 165.08
     - 138.21
     - 26.87
   * - t1_0
     - 650.88
     - 116.83
     - 534.05
   * - t2_0
     - 653.43
     - 113.22
     - 540.20
   * - t1_90
     - 701.06
     - 116.83
     - 584.24
   * - t2_90
     - 690.13
     - 113.22
     - 576.90
   * - tail_0
     - 554.34
     - 99.40
     - 454.94
   * - tail_90
     - 479.59
     - 99.40
     - 380.19

Each output carries about 26 fF more than the 361.61 fF node that the tuned load was sized for, 7 percent, which lowers the tank by 3.5 percent by hand. On t1, t2 and the tails the core's own wiring is four to five times the cell's, most of it the long leads to the even-mode spirals and the keepers' wires.

``benches/extracted_core.sh`` (``make extracted-core``, which ``make test`` does not run) runs the states bench on ``build/kemiq_mixer_plates.spice`` with kemiq_mixer_core replaced by its extracted netlist, at the three corners at 3.3 V and lscale 1, in ``build/study/extracted_core``. It gives the extracted npn13G2 the schematic's names by their nets, so the bench's probes of the quad devices find them, and ``benches/compare_study.py`` prints f_tank_ghz and the least pout_dbm of the four states beside those of the study on the extracted Gilbert cells. Nothing is judged, but a run that fails or prints no figure fails the script. On the views of commit 1cd503a, with ``benches/extracted_cells.sh`` run just before it, it gave (3.3 V, lscale 1):

.. list-table::
   :header-rows: 1

   * - Corner
     - f_tank_ghz, core
     - f_tank_ghz, cells
     - least pout_dbm, core
     - least pout_dbm, cells
   * - tt
     - 23.313
     - 24.065
     - 2.00
     - 4.68
   * - slow_hot
     - 22.712
     - 23.383
     - 0.72
     - 3.59
   * - fast_cold
     - 23.870
     - 24.693
     - 2.68
     - 5.32

The tank falls by 0.67 to 0.82 GHz and stays inside the tank row. The output power falls by 2.6 to 2.9 dB, so that at slow_hot it meets the pout row with 0.72 dB, short of the 1.5 dB margin that the study on the cells holds, and the EVM doubles (0.75 against 0.38 percent at tt). The three runs took about 20 minutes on three cores, so lscale 0.93 and 1.07 are left out.

Most of the loss is the tail current. An operating point of the core study's deck at tt (a scratch copy with its control section replaced by ``op``) draws 13.41 mA from vcc, with 0.245 V across the tail resistor against about 0.30 V in the study on the cells, so the tail carries about 18 percent less. The extracted vss network spreads from 2.4 to 46.9 mV over the core, because the bias cell's ground returns about 4 mA over a Metal3 track along its 605 um row and a Metal3 run of about 300 um to the tail cell, and the reference's resistors and MOS devices sit on that network while signoff ties every npn13G2 terminal to its net's main node without the wires' resistance. With every resistor of the vss network shorted in the same deck, the supply current is 16.87 mA and the tail resistor sits at 0.299 V, as in the study on the cells, so the ground drops account for the loss. The bias cell's ground, and the wire that joins it to the tail cell's, must be made wide enough that the reference sees the tail's ground within a few millivolts; that is left for the block's layout (Not covered here).

Wire inductance of the core
---------------------------

Magic extracts no inductance, so ``kemiq wires --cell kemiq_mixer_core`` (run by ``make wires``) computes the partial inductance of the core's RF wiring from the drawn geometry. Every path from a quad device group to its spiral terminal is the Gilbert cell's own path to its port (``doc/gilbert.rst``), placed as the core places g0 and g90, followed by the core's centre line from that port through the output trunk, tap, lead and run to lload or lacross, or along the t1 or t2 lead to the even-mode spiral. Pieces of one metal that meet in one line are merged. The vcc feed from lload's centre tap to the vcc bar and the Metal5 return of each even-mode capacitor are paths of their own. The command recomputes the plan that ``kemiq mixer`` draws from the same inputs and refuses a ``build/kemiq_mixer_core.gds`` that differs from it by a byte.

Each piece is a bar of the width measured in the layout and the thickness of the kit's ITF stack (Metal5 0.49 um, TopMetal1 2 um, TopMetal2 3 um), with the closed form of ``doc/gilbert.rst``. Unlike the Gilbert cell's paths, the core's paths hold parallel pieces that are not neighbours, so each such pair adds its partial mutual inductance, both ways, with the centre lines taken as filaments a distance d apart, M = μ0/(4π) Σ ±(z asinh(z/d) − sqrt(z² + d²)) over the four end-to-end offsets z (Grover, "Inductance Calculations", 1946). The sign of M follows the directions of the two currents.

.. list-table::
   :header-rows: 1

   * - Judged
     - Limit, of the tuned load per side
   * - every path, whole
     - below 5 percent
   * - the two quad pairs of one output of one cell to one terminal, and t1 against t2 of one cell (device groups)
     - difference below 2 percent
   * - one device group in g0 against the same group in g90 (the two cells)
     - difference below 2 percent
   * - xq1 on outp against xq2 on outn, and xq3 against xq4 (outp and outn)
     - difference below 2 percent

The table printed for each comparison gives the common part (the smaller path), the difference, both as a percentage of the tuned load, the larger path's whole and both margins. ``build/wire_inductance.txt`` holds one line per path, ``net from to L_pH``, for the split-net check.

``make wires`` on the views of commit 0ce0d95 on 2026-12-21, with the bias cell in place and the vcc feed in three rows, against the 120.32 pH of ``build/tuned_load.txt``, gave these figures:

.. list-table::
   :header-rows: 1

   * - Paths
     - L, pH
     - Of the tuned load
   * - outp and outn from g0 to lload and from g90 to lacross
     - 129.77 to 142.14
     - 107.9 to 118.1 %
   * - outp and outn from g0 to lacross and from g90 to lload
     - 67.70 to 72.84
     - 56.3 to 60.5 %
   * - t1 of each cell to leven1
     - 171.69
     - 142.7 %
   * - t2 of each cell to leven2
     - 208.53
     - 173.3 %
   * - vcc feed
     - 26.87
     - 22.3 %
   * - each even-mode capacitor's return
     - 0.90
     - 0.75 %

The worst difference between device groups is t1 against t2 of either cell, 36.85 pH (30.62 %). On the outputs the two pairs of one cell differ by 3.21 to 10.37 pH (2.67 to 8.62 %), because they run along the cell's trunk to its feed in opposite directions and so couple with opposite sign to the core's trunk and lead. The worst difference between the two cells is 72.51 pH (60.26 %), xq1 on outp to lacross, since each cell is near one spiral and far from the other. At commit 2ac533f, before the runs moved 0.62 um out for the vcc feed's third row, it was 72.34 pH. outp and outn agree exactly, the core being drawn as a mirror image. The worst whole is t2 at 208.53 pH. 21 of the 25 paths miss the whole limit and 18 of the 28 comparisons miss the difference limit, because the leads from the cells to the spiral terminals are long. The miss stands in ``signoff/pending`` as own:wire_inductance:kemiq_mixer_core, and ``make wires`` fails without that row.

Time budget
-----------

CI must end within 60 minutes on two cores, and the project holds it to 30 minutes so that the blocks still to come fit. ``.ci/run`` on a clean clone of commit 560fd4a, under ``env -i`` with only PATH, an empty HOME, CI=true, PDK_ROOT and the machine's default PDK set, held to two of the machine's eight cores with ``taskset -c 0,1``, ended green in 18 min 34 s on 2026-12-21. Its spec check took 380 s and its faults check 497 s. The same on all eight cores, at commit 515219f, which adds only documents to 560fd4a, took 11 min 34 s (the eight-core run), with a spec check of 106 s and a faults check of 438 s. Commit dd26f23 adds the rows tank_lscale and pout_lscale, the study on the extracted Gilbert cells and a third spiral cell, and took 19 min 58 s on two cores in the same way, with a spec check of 472 s and a faults check of 458 s. Commit 6b2bbfd, with the centre-tapped tuned load, took 19 min 18 s on two cores in the same way (the two-core run), with a spec check of 460 s and a faults check of 439 s. The cff267c run, which sizes the tuned load on the extracted cells and runs their study at three values of lscale, took 12 min 58 s on all eight cores, with a spec check of 122 s and a faults check of 414 s. Before the short forms, a clean clone of commit ad875b4 took 53 min 31 s on two cores (spec 2096 s, faults 773 s) and 31 min 5 s on eight, and one of commit 48800ae, the last before them, took 14 min 11 s on this machine's eight cores on 2026-12-21 (spec 352 s, faults 309 s). The conditions of the runs at ad875b4 are not known here.

The CPU seconds of every bench run of the two-core run are in ``doc/run_times.txt``, which ``benches/study/run_times.py`` wrote from ngspice's total analysis time in each run's log. That time covers the analyses alone: a states run at tt read 9.59 s against 10.03 s of user and system time from ``/usr/bin/time`` on 2026-12-21, the rest being the reading of the netlist. The states runs of the study on the extracted Gilbert cells, three then and nine since commit cff267c, are not in it.

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - CPU seconds
     - Each run
   * - wake
     - 9
     - 281.9
     - 22.3 to 38.7 s
   * - states, the lscale rows included
     - 18
     - 299.8
     - 7.3 to 24.6 s
   * - leak
     - 40
     - 224.7
     - 4.4 to 8.0 s, median 5.3 s
   * - supply
     - 12
     - 43.7
     - 1.8 to 7.0 s
   * - wake under bias_cap_x10
     - 3
     - 324.6
     - up to 120.8 s
   * - states under double_tuned_load
     - 3
     - 39.4
     - up to 16.7 s

The 85 runs take 1214 s of CPU. The wake runs under bias_cap_x10 are the largest part, because each takes the 35 ns record and then the 130 ns one, and ``signoff`` runs a fault's simulations one after another, so they set the faults check's time. Stopping the first record at 35 ns and resuming it only where the output has not settled would save the 35 ns, but ``linearize`` then pads the record to the stop time that the ``tran`` line named, so the wake bench restarts instead. The supply bench runs 12 times for 9 distinct conditions, and the states bench 18 times for 15, because the rows with an ``at`` list that holds 3.3 V run apart from the rows that take the corner's own 3.3 V.

Not covered here
----------------

The block's spirals are not placed, so the block has no extracted netlist and every row stays open on it. On the extracted core the ground drops of the bias cell lower the tail by about 18 percent and the output power by 2.6 to 2.9 dB (Extraction of the core), which the block's layout must mend before its rows are judged after extraction. The even-mode inductors keep the thesis's starting value and have not been set by simulation. An .ac run of the quad tail t1_0 with a 1 A current into it, in state 0 at 3.3 V with the LO stopped (the states bench's deck of the sign-off run at 8cc6a2c with its control section replaced, 2026-12-20), gives 20.9 ohm at the carrier at the typical corner with the inductors and 24.9 ohm with them removed, and the phase of the tail's impedance crosses zero at 31.9 GHz with them and 30.0 GHz without. With them it crosses at 30.2 GHz at slow_hot and 33.6 GHz at fast_cold, so the inductors move the tail's impedance little at the carrier. The states bench measures vce_max_v on the four quad transistors of the selected cell only, whose idle pair's tail floats up, and the leak bench checks the leakage of the four held states, not of the switching waveform. The two devices per quad transistor put about twice the first plan's capacitance on the outputs and on the LO inputs (design review P1 and W6). The tuned load resonates the outputs, and the LO drive at -6 dBm has not yet been simulated against the larger input capacitance. The wiring of the Gilbert cells moves the tank far below the carrier (On the extracted Gilbert cells), and the spirals' plate capacitance and the wiring of the core will add more, which the schematic does not hold and the trim does not cover yet. The A levels follow vcc, which the CML drivers of the next release must provide, each through 100 ohm.
