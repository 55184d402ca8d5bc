Design review
=============

The table lists the findings of the review of the architecture (R1 to R9), the cases of the second review of the plan (S1 to S4), the findings of the review of the mixer block plan (M1 to M4), the findings of the review of the mixer block layout plan (W1 to W6) and the findings of the project's own checks and probes (P1 to P3), with the fix for each and the test or run that covers it. A part that is not built yet is held open in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 31 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Magic's own extraction of kemiq_mixer, which holds spirals, leaves one emitter of each npn13G2 unconnected and exchanges le and we. The netlist then fails lvs, and the simulated tail carries no current.
     - Blocks the release.
     - Each block with spirals is split into a core cell and its spiral cells. The core holds everything but the spiral turns and has the spiral terminals as pins. ``signoff`` checks and extracts the core, and ``signoff extract`` assembles the block's netlist from the core's netlist, one kit inductor instance per spiral and the spiral's plate capacitors.
     - The lvs and pex of kemiq_mixer_core and the lvs of kemiq_mixer on the assembled netlist (not built yet). Open under ``unbuilt:generator:kemiq_mixer`` and ``unbuilt:extraction:spirals``.
   * - R2
     - The schematic named the spirals as kit devices and the extracted netlist as ideal L, R and C, which fails lvs either way. The plate capacitance was an area term alone inside the subcircuit, so the own netlist held 10 to 30 percent of Magic's capacitance against the required half. Counting Magic's value as well would put the hybrid's quadrature error near 6.9 degrees at slow_hot.
     - Blocks the release.
     - Spirals are the kit's inductor and inductor3 devices with w, s, d and nr_r in the schematic and in the extracted netlist. A subcircuit of that name, given through the [spice] include, holds L, R and the inter-turn capacitance. The plate capacitance is computed from the kit's area and perimeter coefficients, placed once as plain capacitors at the terminals, and subtracted in the sizing of the hybrid and the combiner.
     - The spiral model (``doc/spiral_model.rst``) computes the plate capacitance from Magic's area and edge coefficients, apart from the subcircuits ``inductor`` and ``inductor3`` of ``build/spice/spirals.lib``, which hold L, R and the inter-turn capacitance. The cargo tests ``subckt`` (the subcircuit against the Rust model at 11 geometries in ngspice) and ``stack`` (the coefficients read from the kit) cover it. The spiral cells kemiq_spiral_default, kemiq_spiral_two_turn and kemiq_spiral_center_tap pass ``signoff``'s lvs with the kit's inductor devices and its pex with an extracted netlist that carries the plate capacitance as plain capacitors at the terminals, above half of Magic's. kemiq_hybrid passes lvs with its four inductor2 and pex with its assembled netlist, and the balance bench runs on that netlist (Quadrature hybrid, Sign-off). The other blocks with spirals are not built yet and are open under ``unbuilt:generator:kemiq_mixer``, ``unbuilt:generator:kemiq_combiner`` and ``unbuilt:extraction:spirals``.
   * - R3
     - A combiner with x12 and x13 negated is the good one with one input inverted. For a passive network P_load/(P_I+P_Q) is one less its loss at any drive phase, so the efficiency row reads 95 to 97 percent with or without the fault, while each mixer sees a load far from its design load.
     - Blocks the release, because the fault entry fails.
     - The combine bench prints the active input impedance of each port at the carrier, and the input_match row holds its deviation from the design load within 25 percent (about 200 percent under the fault). The equation crate's nodal test compares the ports with the design load under Q-leading drive rather than with the solver's own matrix.
     - At the equation level, the cargo tests ``combiner_meets_the_thesis_case_by_nodal_analysis``, ``combiner_port_impedances_agree_with_ngspice`` and ``combiner_rejects_the_lagging_drive`` compare the realised network's input impedances under Q-leading drive with the design load, and the fault ``swapped_x12_x13_equation`` is caught by the first of them (see ``doc/equations.rst``). The input_match row of the combine bench and the block-level fault are not built yet and are open under ``kemiq:spec:input_match*``, ``unbuilt:bench:combine`` and ``unbuilt:fault:swapped_x12_x13``.
   * - R4
     - The two devices of a quad pair share an emitter, so their VCE values differ by twice the swing per side. With emitters at 2.3 V, a 0.48 V swing and a 0 dBm LO, the conducting device kept only 0.2 to 0.3 V, where fT is 30 to 56 GHz. A tail reference that follows vcc less VBE gives 15 mA at slow_hot but 18 mA at fast_cold, which pushes the other device past 1.6 V. An operating point without LO shows neither.
     - Breaks a row (pout at slow_hot or vce_max at fast_cold).
     - The quad bases sit near 3.0 V and the quad emitters near 2.1 V. The swing is at most 0.5 V per side at fast_cold, the tail is held within about 10 percent over the corners, the quad is sized near 1.5 mA per emitter, and each LO pair is driven with -6 dBm. The states bench prints the smallest VCE of the conducting quad device and the largest VCE of any quad device over a carrier period, and the vce_min row (0.35 V or more) and the vce_max row (1.6 V or less) hold them.
     - The mixer block's schematic sets the quad bases at 0.955 vcc (3.15 V at 3.3 V) and holds the tail between 14.2 and 15.6 mA over the three corners at 3.0, 3.3 and 3.6 V, on the supply bench through the stretch row tail_hold (``doc/mixer.rst``). The conducting quad runs at 0.75 mA per emitter instead of 1.5 mA, because the current-density rule splits each quad transistor into two devices (P1, W6). The vce_min and vce_max rows of the states bench, and their range rows at 3.0 and 3.6 V, are met on the schematic at all three corners (``doc/mixer.rst``). On the extracted block they stay open under ``kemiq:spec:vce_min``, ``kemiq:spec:vce_max`` and their range rows until its layout exists.
   * - R5
     - In sleep a high A input charges the quad tail node to about 2.1 V through the data device's base-collector junction. Quad bases pulled to ground then see about 2.5 V of reverse VBE at the LO troughs against the model's 1.6 V, and no check looked at device voltages. The off current of about 10 pA prints as 1e-5 uA and can trip the unit-prefix rule of ``signoff``.
     - Weakens a check.
     - The quad base divider is switched in its ground leg, so the quad bases rest at vcc in sleep. Any keep-alive branch must fit the off_current row. The supply bench runs a short sleep .tran with LO and data applied and prints the largest reverse VBE of any npn13G2, which the sleep_stress row holds at 1.6 V. The figure i_off_ua is listed in the bench's as_printed.
     - The sleep_stress and off_current rows of the supply bench, met on the schematic at all three corners: at most 0.42 V of reverse VBE and 0.020 uA (``doc/mixer.rst``). The supply bench probes every base-emitter junction of the block, which the cargo test ``supply_bench_probes_every_base_emitter_junction`` holds against the netlist. On the extracted block both rows stay open under ``kemiq:spec:sleep_stress`` and ``kemiq:spec:off_current`` until its layout exists.
   * - R6
     - The output node carries about 72 fF into 50 ohm per side, a loaded Q near 0.5, so a tuned load of twice the computed L costs only about 0.4 dB of output power and moves no other row. The tank row meant to catch it did not exist, and with C taken from the four collectors alone the clean tank sat near 20 GHz. A fault build that does not remake the assembled netlist simulates a stale one.
     - Blocks the release.
     - The states deck starts with an .ac of the output impedance and prints its zero-phase frequency, which the tank row holds between 21.7 and 26.5 GHz. The C of the tuned-load formula includes the plates of the tuned load's spirals and the node's wiring. Every fault build remakes what its patch touches.
     - At the equation level, ``tuned_load`` takes the other capacitance on the node as an input and divides it by four, the cargo test ``tuned_load_against_hand_calculation`` holds it to hand-calculated values, and the fault ``double_tuned_load_equation`` is caught by that test (Equation engine, Checks against something outside the crate). At the block level ``kemiq mixer`` sizes the tuned load on the output wiring of the extracted kemiq_gilbert and on the plates of its spirals (Equation engine, Tuned load). In ``.ci/run`` on a clean clone of commit cff267c on 2026-12-21 (the cff267c run), the states bench on kemiq_mixer with the extracted cells in it (Mixer block, On the extracted Gilbert cells) puts the tank at 23.39 to 24.70 GHz over the corners, 0.25 percent below the tank by hand at tt. The fault ``double_tuned_load``, which makes the generator ask twice the inductance across the outputs and whose build remakes every netlist, is caught by that study in the same run, with the tank at 16.45 to 17.46 GHz. The schematic of kemiq_mixer lacks the cells' wiring and puts the tank at 31.9 to 35.4 GHz, so the tank row misses on it. The row stays open under ``kemiq:spec:tank*`` until the block's layout exists.
   * - R7
     - The kit's KLayout deck counts nr_r from the separate TopMetal2 pieces, so a spiral drawn by the generator as one TopMetal2 path with a TopMetal1 underpass extracts with nr_r = 1. A poly ground shield is subtracted from the inductor's core, and then no inductor is extracted at all.
     - Blocks the release.
     - Spirals are drawn by the kit's inductor2 and inductor3 PCells, modelled with the octagonal closed form and shielded in patterned Metal1. The schematic carries the d that the deck measures (50.6 um for a PCell drawn with d = 40 um), the substrate terminal is tied to vss, and each geometry is quantised so that the octagon lies on the 5 nm grid. An own layout check fails when an inductor marker lacks its Metal1 shield.
     - The spiral cells kemiq_spiral_default and kemiq_spiral_two_turn, drawn by the kit's inductor2 PCell, and kemiq_spiral_center_tap, drawn by its inductor3 PCell, each over a patterned Metal1 shield with a substrate tie, pass ``signoff``'s drc and lvs, the latter with the kit's KLayout deck and the d that ``kemiq_spiral::deck`` computes. That d matched the deck at nine drawn PCells (unit tests of ``deck.rs``). The cargo tests ``pcell`` and ``drc`` of the spiral crate hold the on-grid rule against drawn PCells and the kit's DRC. The ground-shield check ``layout/shield_check.py`` fails a marker with less than 65 percent of its area under Metal1, Metal1 that is a plate rather than strips of 3 um or less, or a shield not tied to a vss label. It has twelve cases in ``tests/shield_check.sh``, and the fault ``removed_shield`` is caught by it in ``signoff run``. kemiq_hybrid, with four inductor2 spirals turned about its core, passes the same lvs in the e18e7fd run. The lvs of the mixer block is not built yet and is open under ``unbuilt:generator:kemiq_mixer``.
   * - R8
     - At slow_hot the hybrid's quadrature error is 2.5 degrees with ideal arms, 4.4 degrees with 10 pH added per arm and 5.5 degrees with 15 pH. About 30 um of TopMetal2 lead is 12 pH, and Magic gives wires no inductance, so sign-off would pass a hybrid that misses its 5 degree row.
     - Weakens the check on a binding row.
     - Leads are kept short, and their inductance is computed with the spirals' closed form and taken off the spiral. The balance bench is run with every series inductance 7 percent high, which S3 turns into a row with a limit.
     - The spiral model computes the inductance of the PCell's 30 um leads and adds it to each spiral (Spiral model, Method). In the hybrid the node wire between a capacitor and a spiral is 61.09 pH per arm, computed from the drawing with the bar closed form, carried by every spiral instance as its lead parameter in the schematic and in the assembled netlist, and taken off the spiral (Quadrature hybrid, Sizing). The balance bench on the extracted block meets quadrature (2.86 degrees at worst), quadrature_lead (87.14 to 91.27 degrees) and quadrature_lscale (4.18 degrees at worst, fast_cold with every inductance 7 percent low) in the e18e7fd run. The model's inductance of a one-turn spiral, which both of the hybrid's spirals are, is uncertain by about 21 percent (Spiral model), three times the 7 percent band of that row.
   * - R9
     - Gain was output power over 0 dBm of LO. Within 0.5 V swing per side into 100 ohm the output is at most 7 dBm, so the gain is at most 7 dB before losses against the 8 dB stretch row. A larger tail would break the headroom window of R4.
     - Weakens a stretch row.
     - Each LO pair is driven with -6 dBm available. That still steers the quad fully and lowers the emitter lift of R4, and the gain row then amounts to an output power of 2 dBm. The limit is unchanged.
     - The gain row of the states bench, a stretch row, which ``signoff`` reports as a note. In the cff267c run it misses on the schematic at every corner, 6.80 to 7.00 dB against 8 dB, with the schematic's tank at 31.9 to 35.4 GHz (R6).
   * - S1
     - Every sign-off corner is at 3.3 V although the range is 3.0 to 3.6 V, and the range crossings ran only each block's shortest bench, which for the mixer is supply and has no carrier swing. The tail was held only over the 3.3 V corners. At 3.6 V fast_cold a tail that follows vcc reaches 18.6 mA, the swing 0.59 V per side and the quad emitter about 2.52 V at the LO crest, so the largest VCE is about 1.67 V and no run shows it.
     - Breaks the vce_max row at 3.6 V.
     - The tail reference holds its current within about 10 percent over supply as well as over the corners. The vce_max_range and vce_min_range rows hold states.vce_max_v at 1.6 V or less and states.vce_min_v at 0.35 V or more with vdd at 3.0 and 3.6 V at every corner, which includes 3.6 V fast_cold and 3.0 V slow_hot. The wake_range row holds wake.t_wake_ns at 20 ns or less at 3.0 and 3.6 V. The range crossings of the mixer run the states and wake benches, not only the shortest bench.
     - The tail reference is a PTAT core with a VBE-multiplier mix, powered from a switched rail, and holds the tail between 14.2 and 15.6 mA at 3.0 to 3.6 V over the corners (stretch row tail_hold). The wake_range row is met on the schematic at all three corners (4.1 to 7.0 ns). The vce_max_range and vce_min_range rows run the states bench at 3.0 and 3.6 V at every corner and are met on the schematic. The rows stay open on the extracted block under ``kemiq:spec:vce_max_range``, ``kemiq:spec:vce_min_range`` and ``kemiq:spec:wake_range``, and the combine bench's rows under ``kemiq:spec:vce_max_joined*`` and ``kemiq:spec:vce_min_joined*``. ``unbuilt:crossings:kemiq_mixer`` stays open.
   * - S2
     - Whether lo90 leads or lags lo0 was not defined. The hybrid's through output is at -90 degrees and its coupled output at -180 degrees, so wiring through to lo0 and coupled to lo90 makes lo90 lag, while a mixer bench drives lo90 leading. Each block passes alone, because the mixer and combiner benches use their own LO sources and the hybrid row checks only the distance from 90 degrees. Once the blocks are joined, the reduced truth table ("Design of an E-band QPSK Modulator Employing a Novel Power Combining Strategy", section 3.5) makes Q lag I. The combiner ports then present (1-2j)R and (1+2j)R instead of R, an error of 200 percent against 25 percent with about 2.2 times the swing on the mixer collectors.
     - Breaks the input_match row once the blocks are joined.
     - The design requires lo90 to lead lo0 by 90 degrees and lo270 to lead lo180. The hybrid's through output feeds lo90 and its coupled output feeds lo0, and the second hybrid feeds lo270 and lo180 in the same way. The quadrature_lead row holds balance.lo90_lead_deg, the signed phase by which the output feeding lo90 leads the one feeding lo0, between 85 and 95 degrees over 23.5 to 24.5 GHz.
     - The quadrature_lead row of ``signoff/kemiq.toml`` on the balance bench, met on the extracted kemiq_hybrid at every corner with 87.14 to 91.27 degrees in the e18e7fd run (Quadrature hybrid, Sign-off).
   * - S3
     - With no field solver the spirals rest on a closed-form model, and the design tries every series inductance 7 percent high. That adds about 23 pH to the 330 pH arms and 16 pH to the 233 pH arms. Starting from 2.5 degrees at slow_hot and adding about 1 degree per 5 pH per arm, the quadrature error reaches about 6.5 degrees against the 5 degree limit. The sign-off row used only the nominal inductance, and the 7 percent run had no pass condition.
     - Weakens the check on a binding row.
     - The quadrature_lscale row holds balance.quad_err_deg at 5 degrees or less with every series inductance scaled by 0.93 and by 1.07, at every corner, through the deck parameter lscale. The hybrid's element values are centred for this before layout.
     - The quadrature_lscale row of ``signoff/kemiq.toml`` on the balance bench, met on the extracted kemiq_hybrid with 4.18 degrees at worst in the e18e7fd run, after the hybrid was centred 1 percent above the carrier (Quadrature hybrid, Centring).
   * - S4
     - The VCE rows are measured only into the exact design load, while the input_match row lets the combiner present an impedance up to 25 percent away from it. At fast_cold with 0.5 V swing per side the quad emitter is near 2.25 V at the LO crest and the largest VCE is 1.55 V, which passes. A combiner port of 124 ohm instead of 100 ohm also passes, but the mixer is nearly a current source, so the swing rises to about 0.6 V and VCE to about 1.65 V. The combine bench simulated this pair of blocks and printed no VCE.
     - Breaks the vce_max row once the blocks are joined.
     - The combine bench also prints the smallest and largest quad VCE of both mixer blocks in every state and corner. The vce_max_joined row holds combine.vce_max_v at 1.6 V or less, and the vce_min_joined row holds combine.vce_min_v at 0.35 V or more.
     - The vce_max_joined and vce_min_joined rows of ``signoff/kemiq.toml`` on the combine bench (not built yet). Open under ``kemiq:spec:vce_max*`` and ``kemiq:spec:vce_min*``.
   * - M1
     - With an even-mode inductor in series between the quad tail and the data collector, the A pair steps 15 mA from one inductor to the other. At the typical corner the data collector of the device turning off reaches 2.87 V of VCE with 1 nH and 20 ps edges, and 1.97 V with 50 ps edges, against 1.6 V, and no bench switches A or B.
     - Blocks the release.
     - Each even-mode inductor is a shunt resonator from a quad tail to a node decoupled by a cap_cmim and carries no DC. The states bench adds a run in which A and B step through the four states at the datasheet's shortest edge and holds every npn13G2 within 1.6 V of VCE and of reverse VBE.
     - kemiq_mixer draws each even-mode inductor from a quad tail to a node of its own with a 2 pF cap_cmim, which the cargo test ``spirals_carry_the_deck_diameter_and_no_dc_joins_the_tails`` holds (a shared node would join t1 and t2 through two inductors at DC and stop the data pair from steering). The states bench ends with a switching run in which A and B step through the four states with 50 ps edges, and the rows switch_vce and switch_veb hold every npn13G2 within 1.6 V at every corner and at 3.0, 3.3 and 3.6 V. They are met on the schematic after keepers were added on the idle quad tails and cell tails (``doc/mixer.rst``), and stay open on the extracted block under ``kemiq:spec:switch_vce`` and ``kemiq:spec:switch_veb``. kemiq_gilbert keeps both quad tails as ports for the shunt inductors, on TopMetal2 at the cell's edges: t1 on a 16 um bar along the top edge and t2 on the ends of its two 4 um trunks at the bottom edge (``doc/gilbert.rst``).
   * - M2
     - A degenerated tail reaches 1 dB of its final current after about 2.8 time constants, so any time constant above about 7 ns fails the 20 ns wake row, and the quad base divider's capacitor, read as the faulted one, costs only 0.27 dB when multiplied.
     - Breaks the wake rows and weakens the fault.
     - The capacitor that decouples the tail current reference sets the dominant time constant, 1.5 to 5 ns at slow_hot and 3.0 V, and the wake fault multiplies that capacitor by ten.
     - The capacitor is ``cdecouple`` (6 pF) on the tail bases behind a 250 ohm rppd and the beta helper. In a wake run at slow_hot and 3.0 V the tail bases settle with a 1.84 ns time constant (``doc/mixer.rst``). The wake and wake_range rows are met on the schematic from 4.1 to 7.0 ns over the corners at 3.0, 3.3 and 3.6 V, and the bias_cap_x10 fault, which makes the capacitor 60 pF, is caught by the wake row with 43.0 to 56.6 ns. On the extracted block both rows stay open under ``kemiq:spec:wake`` and ``kemiq:spec:wake_range`` until its layout exists.
   * - M3
     - The kit's inductor PCell puts round((w + 0.06)/1.96 - 0.5) TopVia2 per side at each crossing, one cut for any w under about 3.9 um, while a spiral may carry 15 mA or more.
     - Weakens a check.
     - A spiral that carries more DC than the derated rating of one TopVia2 is drawn wide enough for an array.
     - ``kemiq_spiral::geometry::topvia2_per_side`` repeats the PCell's rounding, which the cargo tests ``pcell`` and ``drc`` hold against drawn PCells and the kit's DRC. The mixer sizing asks the tuned load's inductor3 for 2 TopVia2 per side from the derated rating, which the PCell draws from w = 3.9 um, and the inductor3 and the inductor2 across the outputs are both 3.9 um wide (Spiral model, Spirals of this release). The current-density check reads the TopVia2 arrays and widths of a drawn spiral cell and reports its DC capacity (Current density, Spiral cells). The spiral sign-off cells carry no DC in a built block, and the tuned load's spiral cells are not drawn yet. Open under ``unbuilt:generator:kemiq_mixer``.
   * - M4
     - The current-density limits hold for 11 years at 105 °C. At 125 °C Black's equation leaves about a third of that lifetime, and straps over a 10.7 mW data device sit about 15 K hotter, which leaves about an eighth.
     - Weakens a check.
     - The rule derates the kit's limits to 125 °C plus the self-heating of the device below by Black's equation.
     - ``kemiq_eq::electromigration::derating`` with its hand-calculation test, and the current-density check ``kemiq currents`` with its cargo tests (``doc/current_density.rst``), which ``make test`` runs on every built cell.
   * - P1
     - The current-density check found that an npn13G2 with Nx = 10 cannot carry the tail through its own collector contacts. Its 50 contacts (ten 1.65 um bars, counted as squares at array pitch) carry 15 mA at the rated 0.3 mA each, 8.1 mA derated to 125 °C and about 6 mA at the temperature of a device carrying several mA at 1.2 V, against the 18.75 mA of a data transistor and the 9.375 mA of a quad transistor. Its emitter Via1 array (80 cuts) falls short in the same way. No strap or via array that the generator draws can mend this, because the shortfall lies inside the PCell.
     - Blocks the release.
     - Each transistor of kemiq_gilbert is drawn as several npn13G2 with Nx = 10 in parallel, as many as keep each device's collector current within what its contacts carry at its own temperature: 4.69 mA in each of two quad devices at 9.375 mA (half the tail, W6) and 6.25 mA in each of three data devices at 18.75 mA. The quad then runs at 0.75 mA per emitter while it conducts the tail. The routing module refuses a device whose PCell contacts or emitter Via1 fall short of its current. The alternative, to rate the PCell's internal contacts by the device's largest collector current (NPN13G2_ICMAX, 3.5 mA per emitter in the SG13G2 Process Specification, section 3.1) instead of section 2.15, is excluded by the architecture's rule that the contacts of the kit's PCells are held to section 2.15.
     - The current-density check on the built kemiq_gilbert in ``make test`` (``make currents``), and the cargo test ``one_device_fewer_per_transistor_is_refused_at_the_contacts``, in which one quad device or two data devices per transistor are refused at the collector contact bars (``doc/current_density.rst``).
   * - P2
     - Magic's RC extraction of kemiq_gilbert gives the wires that end on an npn13G2 no resistance. Every collector and emitter sits on its port node, and the 42 resistors lead from the ports to nodes that carry wiring capacitance alone, so the RC netlist moves the switching study's amplitude by 0.07 percent. The drawn paths hold 1.15 to 1.85 ohm per device typical and 2.38 to 3.73 ohm hot, mostly in the two TopVia2 of each crossing, and a quad device's emitter reaches its trunk through 1.14 ohm against the model's re of 2.85 ohm.
     - Weakens the check on the pout and tank rows.
     - ``kemiq resistance`` estimates each device pin's path to its port from the drawn cut arrays and metal with the kit's sheet and via resistances, and the split-net check of the mixer block carries each device group's collector and emitter resistance at the hot values at slow_hot. In the switching study the estimate costs 0.085 dB at the typical corner (``doc/gilbert.rst``, Wire resistance).
     - ``make resistance`` in ``make test``, the cargo tests of ``crates/kemiq-gen/tests/resistance.rs`` and ``crates/kemiq-check/tests/resistivity.rs``, and the third netlist of ``benches/study/gilbert_tran.sh``. The split-net check is not built yet and is open under ``unbuilt:extraction:spirals``.
   * - P3
     - From a low-impedance data driver with lead inductance the block oscillates near 20 GHz. Ideal bench sources hid it.
     - Breaks the block.
     - Each A and B input is driven through 100 ohm.
     - The ports table (Mixer block). No bench.
   * - W1
     - Each output of the signed-off kemiq_gilbert carried 139.9 fF of wiring (44.6 fF to t1, 44.2 fF to t2, 43.2 fF to vss), 280 fF for the two cells of a block, so the schematic's tuned load put the tank near 17.4 GHz, and a load re-sized to about 65 pH lost so much parallel resistance that output power at slow_hot fell to about -0.7 dBm.
     - Blocks the release.
     - Each quad transistor is two devices instead of four (W6), and kemiq_gilbert is redrawn with its output trunks over the quad rows only, fed at their middle and kept away from the t1, t2 and tail trunks and from the data rows. The tuned load is sized on the output wiring of the extracted Gilbert cells, and the tank and output power are budgeted on the schematic block with those cells in it before the core is drawn, with at least 1.5 dB of margin at slow_hot.
     - The redrawn cell's wiring capacitance per output, 139.9 fF before and 68.73 fF after, from ``signoff``'s extraction (kemiq_gilbert, Sign-off figures). The states bench on kemiq_mixer with the extracted cells runs in ``make test`` (``benches/extracted_cells.sh``, Mixer block, On the extracted Gilbert cells), with the spirals' plates at lscale 0.93, 1 and 1.07. With the tuned load sized on those cells' wiring (Equation engine, Tuned load) it meets the tank and pout rows at every corner and lscale in the cff267c run (R6), and its least output power at slow_hot, 3.50 dBm, keeps 3.50 dB above the pout row. The tank and pout rows after extraction wait for the mixer layout.
   * - W2
     - The outp trunk was fed from its port at the top edge. The quad pair on t1 met it 78 to 99 um down and the pair on t2 7 to 28 um down, about 39 pH apart per side in differential mode. A split-net run gave states 0 and 180 apart by 0.64 dB and 11.1 degrees, EVM 10.4 percent and carrier leakage -22.7 dBc with no mismatch, while the extracted netlist, with all collectors on one node, shows none of it.
     - Weakens the check on the EVM and leakage rows.
     - The quad pairs sit on either side of the height where each output trunk meets its port, so both pairs reach each output port over equal wire. The generator computes the partial self-inductance of every path from a quad pair to its port from the drawn geometry with one closed form for a rectangular bar (``kemiq wires``, in ``make test``), and the difference between the two pairs must stay below 2 percent of the tuned load.
     - The wire-inductance check on the built kemiq_gilbert (``make wires``, ``doc/gilbert.rst``) and its cargo tests, which hold the closed form to a hand calculation and fail a difference just past 2 percent. The split-net study of the whole block is not built yet.
   * - W3
     - With a 20 um load at slow_hot, the netlist that sign-off simulates gave 24.32 GHz and -0.90 dBm, and the same block with its in-cell trunk and 15 pH per cell branch gave 22.26 GHz and -1.31 dBm. Centred for sign-off, silicon lands near 21.8 GHz; centred for silicon, sign-off reads about 27.1 GHz at fast_cold.
     - Weakens the check on the tank and pout rows, and can block the release.
     - The wire inductance that sign-off cannot see is held to a few percent of the tuned load by the floorplan, nothing is taken off a spiral that the signed-off netlist does not also carry, and a split-net run with every computed wire inductance is an own check in CI that fails when tank or pout misses its limit at any corner.
     - The split-net check of kemiq_mixer, not built yet, open under ``own:*``. Inside kemiq_gilbert the two quad pairs' paths are held equal by the wire-inductance check (W2).
   * - W4
     - The current of the outp tuned load returns to the outn load through vcc. With mirrored one-turn spirals one outer diameter apart the strap between their vcc terminals is about 28.8 pH, 22 percent of the load, which takes the slow_hot tank from 23.8 GHz to about 21.5 GHz.
     - Breaks the tank row.
     - The tuned load is one centre-tapped inductor3 across outp and outn with vcc at its centre tap, and where the least inductor3 that carries the DC is too large, an inductor2 from outp to outn in parallel with it, which carries no DC. The wire-inductance check covers the vcc feed and each even-mode capacitor's return.
     - The schematic of kemiq_mixer carries one inductor3 across outp and outn with vcc at its tap, of two turns and 3.9 um, wide enough for two TopVia2 per side, and the inductor2 ``xlacross`` from outp to outn, which carries no DC. No vcc strap lies in the differential loop (Mixer block, Circuit). The spiral cell kemiq_spiral_center_tap is signed off on its own. The layout of the block and the wire inductance of the core's nets are not built yet, open under ``unbuilt:generator:kemiq_mixer`` and ``own:*``.
   * - W5
     - The closed forms of the spiral model spread by up to 21 to 33 percent for one-turn spirals, and an inductance 11 percent high takes the schematic's slow_hot tank below 21.7 GHz, while the tank and output power are signed off only at the model's nominal inductance.
     - Weakens the check on the tank and pout rows.
     - Every spiral of the tuned load has at least two turns, and rows tank_lscale and pout_lscale hold the tank and output power with every spiral inductance 7 percent low and 7 percent high.
     - Every spiral of the mixer block takes the deck's lscale, and the rows tank_lscale and pout_lscale run the states bench at 0.93 and 1.07 at every corner (Mixer block, Spiral inductance band). On the schematic, which lacks the Gilbert cells' wiring, tank_lscale misses with the tank at 30.8 to 36.7 GHz, and pout_lscale is met with 0.02 dBm at least, at slow_hot and lscale 0.93 (the cff267c run). The study on the extracted Gilbert cells runs at the same lscale values and meets both in the same run, with the tank at 22.60 to 25.61 GHz and at least 3.38 dBm. The inductor3 and the inductor2 of the tuned load both have two turns. The rows after extraction wait for the mixer layout, open under ``kemiq:spec:tank*`` and ``kemiq:spec:pout_lscale``.
   * - W6
     - The plan sized each quad transistor for the whole tail, which it never carries as DC. The pair's bases are biased through equal resistors, so with the LO stopped the pair splits the tail, and with the LO running each device conducts half of each period. An operating point of the schematic block at the typical corner with the LO stopped gave 1.876 mA in each of the eight quad devices of the selected cell. Sized for the whole tail, each quad transistor became four devices instead of two, which doubled the output capacitance behind W1.
     - Breaks the pout row through W1.
     - The current-density rule takes half the tail times the tail factor for each quad transistor (9.375 mA) and the whole tail for the data transistors (18.75 mA), so each quad transistor is two npn13G2 with Nx = 10 and each data transistor three. Each half of the tuned load is drawn for half the tail as well.
     - The current-density check on kemiq_gilbert (``make currents``) and the cargo test ``gilbert_branches_find_every_section_in_the_layout``, which holds the quad branches to 9.375 mA and the data branches to 18.75 mA, both written in the test by hand (``doc/current_density.rst``). The mixer sizing's tuned-load floor is held to half the tail by its cargo tests (``doc/mixer.rst``).
