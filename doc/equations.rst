Equation engine
===============

The crate ``kemiq-eq`` turns the specification into element values in SI units. ``kemiq size`` prints every value with its unit for the carrier, 24.125 GHz, and a given differential design load. It refuses a zero, negative or non-finite frequency, impedance, capacitance or current, an npn13G2 outside 1 to 10 emitters, a quad transistor outside 1 to 8 devices, and a quad device that would carry more than the model card's 3 mA per emitter when the LO stops. The methods follow "Design of an E-band QPSK Modulator Employing a Novel Power Combining Strategy" (Chalmers University of Technology, 2016), sections 2.1, 2.2, 3.3.4 and 3.6.2 and appendices A and B.

The figures below come from ``kemiq size`` with its default options (design load and output 100 ohm differential, 1.2 V across the quad, 15 mA tail, two devices per quad transistor, no capacitance on the output node besides the devices and the spirals) at commit cff267c on 2026-12-21, named "the sizing run" below. It takes the output capacitance of a quad transistor of two npn13G2 with Nx = 10 (design review P1 and W6), conducting and idle, and sizes the tuned load and the even-mode inductor. ``make size`` in ``.ci/run`` on a clean clone of the same commit on the same day (the cff267c run) printed the same figures. An earlier run of the same command on 2026-12-20, before the quad transistor was split into several devices and named "the one-device run" below, took one device of Nx = 10 at 7.5 mA. Both print the same fT sweep, hybrid and combiner. The thesis case was run as ``kemiq size --load 52.5 --output 50 --run build/size-thesis``.

Output capacitance
------------------

The npn13G2 is biased at the given collector current and VCE in an ngspice run of the kit's model at the typical HBT corner. The collector is fed through an ideal inductor, the base is held at AC ground, and a 1 A AC current into the collector makes the collector voltage equal to Z11 = r11 + j x11. The output capacitance is C = -x11/(2 pi f (x11^2 + r11^2)) (thesis, appendix A). Each run has a folder of its own and one thread. A figure that ngspice does not print, prints twice or prints as something other than a finite number is an error, and so is an operating point more than 1 percent off the asked current or 1 mV off the asked VCE.

.. list-table::
   :header-rows: 1

   * - Bias
     - Z11
     - Output capacitance
     - Run
   * - Nx = 10, 7.5 mA, VCE 1.2 V (a quad device at half the 15 mA tail, collector at 3.3 V, emitter at 2.1 V)
     - 18.13 - j218.00 ohm
     - 30.05 fF
     - the one-device run
   * - Nx = 10, 3.75 mA, VCE 1.2 V (one of the two devices of a quad transistor at half the 15 mA tail)
     - 18.13 - j238.99 ohm
     - 27.45 fF, 54.89 fF for the quad transistor
     - the sizing run, ``cout`` in its run folder
   * - Nx = 10, 30 uA, VCE 1.2 V (one of the two devices of an idle quad transistor)
     - 18.61 - j301.55 ohm
     - 21.79 fF, 43.59 fF for the quad transistor
     - the sizing run, ``cout_idle`` in its run folder

The unit test holds this against a hand sum of the model card's capacitances at the collector with base and emitter at AC ground: the base-collector overlap (5.90 fF), the intrinsic and extrinsic base-collector junctions at VBC = -0.35 V (3.61 and 8.40 fF) and the collector-substrate junction at -1.2 V (7.06 fF), 24.97 fF in all. The simulation is 1.20 times the hand sum. Most of the difference is the base resistance, through which the base-collector current drives the base-emitter junction. The test's band of 35 percent catches a factor of 2. The kemiq-gen test ``mixer_tuned_load_against_hand_calculation`` takes the same hand sum at 3.75 mA, with VBE = 0.83 V and VBC = -0.37 V, as 24.94 fF, and at 30 uA, with VBE = 0.68 V and VBC = -0.52 V, as 24.72 fF. The simulation is 1.10 and 0.88 times them, and the test's band is 20 percent.

Emitter count
-------------

An fT sweep of npn13G2 with one emitter at VCE = 1.2 V, from f ``|h21(f)|`` at 20 GHz (checked against the same product at 10 GHz), puts the peak at 2.75 mA per emitter and 351.9 GHz. The curve is flat near the top (351.5 GHz at 2.5 mA, 351.0 GHz at 3.0 mA). The quad runs at 0.6 of the peak current, because fT falls fast with VCE at high current density, which is 1.65 mA per emitter and gives Nx = 10 for the 15 mA that the conducting quad transistor carries at the LO crest. The current-density rule then makes each quad transistor two such devices, because its DC is half the tail (design review P1 and W6), so the conducting quad runs at 0.75 mA per emitter at the crest, where the same sweep gives 282 GHz. The sweep is recorded in ``doc/ft_sweep.txt``, which ``kemiq size --ft-record`` wrote on 2026-12-20. The same command at commit cff267c writes the same sweep, apart from its run folder and date.

Tuned load
----------

Four quad transistors, two from each Gilbert cell of the mixer block, share each output node. In a held state one of them conducts and the other three are idle. The tuned load from each output to AC ground is therefore L = 1/(16 (pi f)^2 (C + C_other/4)) (thesis, section 3.3.4, equation 3.6), with C the output capacitance of one idle quad transistor and C_other the rest of the node, which is the conducting transistor's excess over an idle one, the wiring and the spirals' plates (design review R6). A quad transistor is two npn13G2 with Nx = 10 in parallel. A conducting one carries half the tail, 3.75 mA in each device. The keepers leave about 10 uA in each idle device, and the sizing takes 30 uA (``IDLE_DEVICE_CURRENT``), because the output-capacitance run misses its current by more than 1 percent below that, while the capacitance moves by 0.2 fF between 30 and 100 uA.

The tuned load spans outp and outn, 2 L, as a centre-tapped inductor3 with vcc at its tap. Each half carries the DC of its side, 9.375 mA with the tail factor, which asks for two TopVia2 per side and thus a width of 3.9 um or more (Spiral model, Spirals of this release). Each half-winding puts half its own plate capacitance at either end, a quarter of the whole at each output. Where 2 L lies below the least inductor3 that meets those floors, which ``kemiq_spiral::sizing::least`` finds, the generator keeps that least inductor3 and adds an inductor2 from outp to outn, sized for the rest in parallel and for a Q at least that of the inductor3. The inductor2 carries no DC and puts half its plate capacitance on each output. ``kemiq_gen::mixer_sizing::size`` computes the tuned load and the even-mode inductor for ``kemiq size`` and ``kemiq mixer``, and sizes the spirals again with the plates of the last until the geometries repeat.

The sizing run, with nothing on the node besides the devices, gives 234.42 pH for 185.66 fF, which is 54.89 fF for the conducting transistor and 43.59 fF for each idle one. With the 11.06 fF that a quarter of its inductor3's plate puts on each output it gives 221.24 pH for 196.72 fF, met by one inductor3 of 442.05 pH from outp to outn, which resonates the node at 24.137 GHz by hand (Spiral model, Spirals of this release).

``kemiq mixer`` sizes the block's tuned load with the output wiring of the extracted kemiq_gilbert, from the netlist that ``signoff extract`` writes of the signed-off cell. ``kemiq_gen::coupling::output_wiring`` adds every capacitor on outp, counting the one to outn twice because outn moves the opposite way, does the same for outn and takes the larger. In the cff267c run this is 69.10 fF per cell, so 138.2 fF on each output for the two cells, and the node holds 323.9 fF before the plates. The formula then asks 240.7 pH from outp to outn, less than the least inductor3, which gives 368.03 pH. The block's tuned load is that inductor3 with an inductor2 of 695.15 pH across the outputs, 240.63 pH together. Their plates add 10.05 fF and 27.69 fF to each output, 361.61 fF in all, which the pair resonates at 24.129 GHz by hand. ``kemiq mixer`` writes that tank to ``build/tank_hand.txt`` and half the drawn inductance from outp to outn, 120.32 pH, to ``build/tuned_load.txt``, which the wire-inductance check reads (kemiq_gilbert, Wire inductance). The wiring of the block outside the Gilbert cells is not known until the mixer block's layout exists, and it will lower the inductance further.

Up to commit 0528f10 the formula took C as the output capacitance of a conducting quad transistor, as if all four on the node conducted. That node of 219.57 fF gave 198.21 pH with nothing else on it (``kemiq size`` at commit 8cc6a2c, 2026-12-20), and the one-device run, with 30.05 fF per transistor, gave 362.0 pH for 120.2 fF. The generator then made the block's tuned load 1.235 times the formula's value (``TANK_TRIM``), a factor set with the states bench. Commit cff267c replaced that factor with the account of one conducting and three idle transistors (Mixer block, Circuit).

Even-mode inductor
------------------

Each quad tail has a shunt inductor to a node decoupled by a cap_cmim, which carries no DC (thesis, section 3.3.5). Its starting value resonates at the carrier half the output capacitance of one conducting quad transistor together with half of the spiral's plate capacitance, the half at the tail terminal, L = 1/((2 pi f)^2 (C/2 + C_plate/2)), and simulation sets the final value. Without either spiral it is 2 (C + 3 C_idle)/C times the tuned load of a node without wiring, where C_idle is the output capacitance of an idle quad transistor, 6.76 times in the sizing run. The sizing run gives 1585.7 pH for 27.45 fF without the spiral, and 832.44 pH for 52.28 fF with the 24.84 fF of its spiral, an inductor2 of w = 2 um, s = 2.1 um, d = 80.6 um and nr_r = 2, which the kit's LVS deck measures as d = 80.62 um. The spiral's own plate capacitance is thus nearly as large as the half transistor that it is sized for. The tail node's wiring is not included.

Quadrature hybrid
-----------------

L1 = Z0/(2 pi f), L2 = Z0/(2 sqrt(2) pi f) and C = (1 + sqrt(2))/(2 pi f Z0) (thesis, equations 3.10 to 3.12). At 24.125 GHz and 50 ohm the sizing run gives L1 = 329.85 pH, L2 = 233.24 pH and C = 318.54 fF, the hand-calculated values that the unit test holds.

Output combiner
---------------

The combiner is synthesised for the single-ended half circuit, with half of each differential impedance. The input ports carry the currents I1 = 1 and I2 = j (the Q input leads by 90 degrees), and the load current of the same power, -(1 + j) sqrt(R_source/R_load), leaves port 3 in phase with the sum of the inputs. The port conditions V1 = Z_source I1, V2 = Z_source I2 and V3 = -Z_load I3 for a lossless reciprocal Z = jX give six real equations Mx = b in x = [x11, x12, x13, x22, x23, x33].

M has rank 5, because the power balance ties one equation to the others, so x is the least-squares solution of smallest norm by SVD. The resistive terms of the thesis are then added: r1 along the null direction of M, and r_delta on the diagonal, so r2 = r1 + r_delta. Where the source and load resistances are equal, the null direction is the all-ones matrix, which is the thesis's form exactly. Where they differ it is the rank-one matrix that the port currents cannot see, so the ports keep their conditions and the network stays lossless. The sizing run uses r1 = 1e8 and r_delta = 1e-9 times the larger port impedance, and a unit test holds every element within 1e-4 of itself for r1 from 1e7 to 1e9 times and r_delta from zero to 1e-7 times.

The admittance matrix of the resulting Z is split at the load node into one leg per input (thesis, figure 2.1). Each leg is first a pi network (a shunt at the input, a series arm to the load node and half of the load node's shunt), which the delta-star transform turns into a T network (an input arm, a shunt to ground and a load arm). An element beyond 1000 times the larger port impedance is an open circuit, which is where every element that only r1 makes ends, and one below 1e-4 times it is a short. Synthesis is refused where an element comes out lossy or where the solution needs an element between the two inputs. The differential form mirrors the half circuit about ground: each series arm appears in both lines, and each shunt becomes one element across the pair with twice its impedance. Any inductor below the kit's smallest inductor2 (33.303 pH, the PCell's own estimate for its default geometry) or capacitor below the smallest cap_cmim (2.13 fF for a 1.14 um square) is listed by ``kemiq size``.

.. list-table::
   :header-rows: 1

   * - Case
     - I leg
     - Q leg
     - Run
   * - 100 ohm differential design load, 100 ohm differential output
     - series capacitor 131.94 fF in each line
     - series inductor 329.85 pH in each line
     - the sizing run
   * - thesis, appendix B: 52.5/2 ohm at each input, 25 ohm load, single-ended
     - shunt inductor 7.013 nH at the input, series capacitor 257.52 fF
     - shunt capacitor 6.206 fF at the input, series inductor 169.00 pH
     - ``kemiq size --load 52.5 --output 50``

With equal loads the solution is one series reactance per leg, -jR in the I leg and +jR in the Q leg, as the architecture requires. In both cases the input arm of each T is a short, as the thesis found for its Z1 and Z5.

Checks against something outside the crate
-------------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Test
   * - output capacitance
     - hand sum of the model card's capacitances at the bias, within 35 percent
     - ``npn::tests::output_capacitance_of_quad_device``
   * - tuned load
     - 604.47 pH and 544.02 pH by hand for 18 fF per collector with 0 and 8 fF besides
     - ``tuned_load_against_hand_calculation``
   * - tuned load of the mixer block without wiring
     - each device's output capacitance within 20 percent of the model card's hand sum at 3.75 mA and at 30 uA, the load by hand from one conducting and three idle transistors and a quarter of the inductor3's plate, exactly, and one inductor3 within 0.1 percent of 2 L with its tank within 0.1 percent of the carrier
     - ``mixer_tuned_load_against_hand_calculation`` of kemiq-gen
   * - tuned load of the mixer block with 138.2 fF of wiring
     - an inductor3 of 3.9 um with two TopVia2 per side and an inductor2 of at least its Q across the outputs, the node by hand with a quarter of the inductor3's plate and half of the inductor2's, exactly, and the pair within 0.2 percent of 2 L with its tank within 0.2 percent of the carrier
     - ``wiring_brings_in_an_inductor2_across_the_outputs`` of kemiq-gen
   * - least inductor3
     - the request's floors met, d at the PCell's minimum, and ``kemiq_spiral::sizing::size`` reaching its inductance and refusing 0.2 percent less
     - ``least_is_the_floor_of_what_sizing_reaches`` of kemiq-spiral
   * - output wiring
     - 17 fF by hand for a netlist of four capacitors written in the test, with the capacitor between outp and outn counted twice and the larger output taken in either order
     - ``output_wiring_counts_the_other_output_twice_and_takes_the_larger`` of kemiq-check
   * - even-mode inductor
     - by hand from half of two times the device's output capacitance, and 2 (C + 3 C_idle)/C times the tuned load of a node without wiring
     - ``even_mode_inductor_against_hand_calculation`` of kemiq-gen
   * - d of the three spirals
     - ``kemiq_spiral::deck::measured_diameter_nm`` of their geometry
     - ``spirals_carry_the_deck_diameter_and_their_floors`` of kemiq-gen
   * - hybrid
     - 329.85 pH, 233.24 pH and 318.54 fF by hand
     - ``hybrid_against_hand_calculation``
   * - combiner, thesis case
     - nodal analysis of the realised elements under Q-leading drive: both inputs at 26.25 ohm and all input power in the load, within 1e-6
     - ``combiner_meets_the_thesis_case_by_nodal_analysis``
   * - combiner, thesis case
     - the same network in an ngspice .ac run: both port impedances within 1e-3 of the nodal analysis and of 26.25 ohm
     - ``combiner_port_impedances_agree_with_ngspice``
   * - combiner, equal loads
     - -j50 ohm and +j50 ohm per leg by hand
     - ``combiner_of_equal_loads_is_one_series_reactance_per_leg``
   * - combiner, other loads
     - nodal analysis for 60, 160, 100 + j30 and 80 - j20 ohm design loads into 100 ohm
     - ``combiner_meets_other_design_loads``
   * - combiner, drive sense
     - Q lagging I leaves both inputs about 200 percent off the design load
     - ``combiner_rejects_the_lagging_drive``

The faults ``double_tuned_load_equation``, ``swapped_x12_x13_equation`` and ``hybrid_minus_sqrt2`` in ``signoff/kemiq.toml`` apply the patches under ``tests/faults`` and run these tests. The swapped signs give the combiner of the right magnitudes with the I input inverted, whose inputs the nodal test finds 200 percent off the design load. The hybrid with 1 - sqrt(2) is refused by the typed capacitance, which the hybrid test reports as a value off its hand calculation.
