Spiral model
============

The crate ``kemiq-spiral`` models the kit's octagonal spirals, the inductor2 and inductor3 PCells, for sizing and simulation. It gives the series inductance and resistance, the inter-turn capacitance, Q and the plate capacitance to a Metal1 shield from the PCell parameters w, s, d and nr_r. No field solver is available on this machine, so every figure comes from closed-form expressions and from the kit's own stack and extraction files, and none has been compared with a field solution or a measurement.

Unless a figure names a run of ``kemiq size``, it was printed by a test of the crate on 2026-12-20, run as ``cargo test -p kemiq-spiral --test NAME -- --nocapture`` with PDK=ihp-sg13g2, and names its test.

Allowed geometry
----------------

``Geometry::new`` accepts only values for which the kit's PCell draws what was asked, with every vertex on the 5 nm grid and every edge at 0, 45 or 90 degrees. The rule comes from the PCell's code (``inductors_code.py`` and ``inductor_minD`` in ``utility_functions.py`` of the kit's KLayout library). The PCell rounds w and d down to 10 nm and s down to 5 nm. It draws every octagon from d and from its half, and it draws s/2 where inductor2 has one or two turns. Below its minimum d it draws the minimum instead, which for two or more turns can be an odd multiple of 5 nm whose half is off the grid. At w = 5 um and nr_r = 2 that minimum is 50.585 um (unit test ``minimum_diameter_follows_the_pcell``), which is why the probe of the kit notes saw off-grid and non-45-degree TopMetal2 at d = 40 um.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Allowed values
     - Reason
   * - w
     - 2 to 20 um in 10 nm steps
     - The PCell's minimum is 2 um. The kit's DRC asks for slits (Slt.c.TM2) in a one-turn spiral of w = 30 um (test ``drc``).
   * - s
     - 2.1 to 30 um in 5 nm steps, in 10 nm steps for inductor2 with one or two turns
     - The PCell's minimum is 2.1 um. It draws s/2 in those cases.
   * - d
     - the PCell's minimum for w, s and nr_r up to 400 um, in 10 nm steps
     - Below the minimum the PCell draws another d.
   * - nr_r
     - 1 to 8 for inductor2, 2 to 8 and even for inductor3
     - With an odd count inductor3 lays a crossing over its centre-tap bar and draws its last crossing into empty space.
   * - w, where TopVia2 is drawn
     - (w - 0.9 n - 1.06 (n - 1) - 1)/2 of 20 nm or more, for n TopVia2 per side
     - The PCell places the vias of each crossing's upper landing 20 nm low, so at w = 3.86, 3.89, 5.83, 7.78 and 7.79 um it breaks TV2.c and TV2.d (test ``drc``).

The PCell puts round((w + 0.06)/1.96 - 0.5) TopVia2 per side in each via array, rounding halves to even as Python does. The crate repeats the PCell's floating-point arithmetic, because 3.86, 5.82 and 17.58 um land on a half. The narrowest widths with 2 x 2 and 3 x 3 cuts are 3.9 and 5.86 um.

The tests ``pcell`` and ``drc`` confirm the rule on the kit's PCells, drawn in KLayout by ``tests/pcell_probe.py``. The test ``pcell`` draws 26 allowed geometries of both kinds and one to six turns and finds every vertex on the grid and every edge at 0, 45 or 90 degrees. It draws nine refused geometries and finds each off the grid, with edges at other angles, drawn at another size or with overlapping TopMetal2. The test ``drc`` runs the kit's DRC, front-end and density rules left out, on 32 allowed geometries, of which 24 are spread over the range by a fixed pseudo-random sequence, and finds no error. The seven refused geometries in that run break Offgrid and Angle45, TV2.c and TV2.d, or Slt.c.TM2, as the table expects.

Values from the kit
-------------------

``Process::from_env`` reads both files under PDK_ROOT at run time and refuses a missing file, item or value with the file's name and the item. The test ``stack`` holds the copies in ``tests/fixtures`` equal to the kit's files.

.. list-table::
   :header-rows: 1

   * - Value
     - Source
     - Figure
   * - TopMetal2 thickness, sheet resistance
     - ITF stack ``sg13g2_typ.itf``
     - 3.0 um, 0.011 ohm per square
   * - TopMetal1 thickness, sheet resistance
     - ITF stack
     - 2.0 um, 0.018 ohm per square
   * - TopMetal1 top to TopMetal2 bottom
     - ITF stack
     - 2.8 um of permittivity 4.1, 12.965 aF/um²
   * - Metal1 top to TopMetal2 and TopMetal1 bottom
     - ITF stack
     - 9.73 um and 4.93 um
   * - TopVia2
     - ITF stack
     - 1.1 ohm per cut
   * - TopMetal2 (allm7) over Metal1, area and edge
     - Magic's rules ``ihp-sg13g2-extract.tech``, nominal section
     - 3.716 aF/um², 32.318 aF/um
   * - TopMetal1 (allm6) over Metal1, area and edge
     - Magic's rules, nominal section
     - 7.304 aF/um², 39.678 aF/um

The ITF heights give 3.731 and 7.364 aF/um² as parallel plates over Metal1, 0.4 and 0.8 percent above Magic's area terms, and 12.965 aF/um² between TopMetal1 and TopMetal2, Magic's own value (test ``stack``).

Method
------

**Drawn metal.** ``Drawn::of`` counts the metal that the PCell draws. Each turn is a strip of width w along the centre line of its octagon, cut where the crossings, the closing bar and the leads join it. Each of the nr_r - 1 crossings has one branch in TopMetal2 and one in TopMetal1, each lead runs 30 um from its pin to the spiral, in TopMetal2 for a one-turn inductor2 and in TopMetal1 otherwise, and inductor3 adds its 31 um centre-tap lead in TopMetal2. The PCell leaves 10 nm more than s between turns, which the model keeps. Against the areas, perimeters and overlaps that KLayout measures on the 26 drawn geometries of the test ``pcell``, the closed forms differ by at most 0.15 percent in area, 0.02 percent in perimeter and 0.32 percent in crossing overlap.

**Inductance.** The octagon's inductance is the current-sheet expression for octagonal spirals of Mohan, del Mar Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances" (1999), with d as the inner and the drawn outer diameter as the outer diameter. The loop of the two 30 um leads adds 2(Lself - M), from the partial self and mutual inductances of parallel bars of Greenhouse, "Design of Planar Rectangular Microelectronic Inductors" (1974). The part of the TopMetal1 leads under the turns is counted as part of the octagon.

**Resistance.** Each metal's resistance is its sheet resistance times its path length over w. At frequency the current is taken to flow in a skin on all four faces, each skin δ(1 - exp(-size/2δ)) deep so that the ratio goes to one at DC. The skin depth at 24.125 GHz is 0.589 um in TopMetal2 and 0.615 um in TopMetal1, which raises the resistance of a 2 um line by 1.495 and 1.344 times (test ``design``). Each of the 2 nr_r via landings adds 1.1 ohm over the number of cuts, except in a one-turn inductor2, which has none. Current crowding between turns is not modelled.

**Inter-turn capacitance.** Each lead passes under nr_r - 1 turns, and each crossing is a diamond of about w², so the network holds 3 (nr_r - 1) w² of TopMetal1 under TopMetal2 at 12.965 aF/um² across its terminals. The sidewall capacitance between neighbouring turns is not modelled.

**Network and Q.** The network is L and R in series with the inter-turn capacitance across both. Q is the imaginary over the real part of its impedance, and the inductance at a frequency is the imaginary part over ω.

**Plate capacitance.** ``Plate`` applies Magic's coefficients to the drawn TopMetal2 area not over TopMetal1, the TopMetal2 perimeter, and the TopMetal1 area and perimeter. It takes Metal1 under the whole spiral, so a shield with slots lowers the area terms. The plate capacitance is not in the network. The extracted netlist carries half of it as a plain capacitor at each of LA and LB.

Subcircuit
----------

``write_include`` writes the subcircuits for the [spice] include of every simulation. They are named after the kit's devices, take the kit's parameters in metres, and have the pin order of the kit's xschem symbols.

.. list-table::
   :header-rows: 1

   * - Device
     - Subcircuit line
     - Instance
   * - inductor2
     - ``.subckt inductor p m sub w=.. s=.. d=.. nr_r=.. lscale=1``
     - ``X<name> p m sub inductor w=.. s=.. d=.. nr_r=..``
   * - inductor3
     - ``.subckt inductor3 LA LC LB B w=.. s=.. d=.. nr_r=.. lscale=1``
     - ``X<name> LA LC LB B inductor3 w=.. s=.. d=.. nr_r=..``

The subcircuits compute the network of the model by ``.param`` expressions, including the PCell's rounding of the TopVia2 count, with the stack values and the frequency written in as numbers. The resistance is the value at the frequency given to ``write_include``, so an operating point overstates the spiral's DC drop by the skin-effect ratio. inductor3 splits L and R into two uncoupled halves at LC, which joins the middle through its lead's resistance, so the network is exact between LA and LB and the common-mode inductance from LC is not modelled. The substrate pin reaches a terminal through 1e15 ohm, which leaks 3.3 fA at 3.3 V. Without it, ngspice found the operating point singular when the substrate net was reached only by a capacitor. The instance parameter ``lscale``, default 1, scales every inductance of the network and nothing else, for the rows that hold a block with every spiral's inductance 7 percent low and high. An instance takes it only when its line passes it, as ``lscale={lscale}``, and ngspice refuses an lscale of 0 or less. The instance parameter ``lead``, default 0, adds an inductance in series with the spiral, which lscale scales too. The quadrature hybrid passes the inductance of its drawn node wires this way (Quadrature hybrid, Sizing), and the kit's KLayout LVS accepts an instance that carries both parameters. The test ``subckt`` checks that 20 pH of lead adds 20 pH to the network, at lscale 1 and 1.07.

The test ``subckt`` drives 11 geometries of both kinds in an ngspice .ac run at 24.125 GHz, three of them at widths where the PCell's via count rounds a half, and finds the impedance within 2.3e-6 of the model's. An instance line with the symbol's m=1 gives the same impedance.

Sizing
------

``size`` returns the geometry of the least footprint, the area of the PCell's IND marker, that gives the asked inductance at the frequency within the tolerance (0.1 percent unless set). It tries every turn count and every width from the minimum in 10 nm steps at the asked space, the PCell's minimum unless set, and finds the least d for each by bisection. d stops where ω²LC of the network reaches one half, below which the inductance still grows with d. A minimum width, a minimum number of TopVia2 per side for spirals that have vias, and a minimum Q are optional inputs. Where no allowed geometry meets the request, ``size`` fails with the range that the allowed geometries give. The test ``sizing`` compares the result with a step-by-step search over d.

``least`` returns the allowed geometry of least inductance at the frequency for the same floors on width and TopVia2, which a spiral's DC sets, and ignores the asked inductance and Q. For each turn count and width it takes the PCell's minimum d, leaves out geometries where ω²LC reaches one half, and breaks ties by footprint. The sizing of the mixer block's tuned load uses it to find the smallest inductor3 that carries the DC (Equation engine, Tuned load). The test ``sizing`` finds that ``size`` reaches the inductance of the least inductor3 of two TopVia2 per side and refuses 0.2 percent less.

Checks against the kit's estimates
----------------------------------

The PCells carry their own estimates of L and R for the default geometries, which the test ``kit_estimates`` reads through KLayout. They lie closest to the model's octagon alone and metal alone, so the kit's estimates appear to leave out the loop of the PCell's 30 um leads and the TopVia2 cuts, which the model adds.

.. list-table::
   :header-rows: 1

   * - Figure
     - inductor2, w = 2 um, s = 2.1 um, d = 15.48 um, nr_r = 1
     - inductor3, w = 2 um, s = 2.1 um, d = 25.84 um, nr_r = 2
   * - kit's estimate of L
     - 33.303 pH
     - 221.5 pH
   * - octagon, current sheet
     - 35.24 pH (+5.8 percent)
     - 213.92 pH (-3.4 percent)
   * - leads
     - 14.71 pH
     - 24.10 pH
   * - model's L at 24.125 GHz
     - 49.95 pH
     - 238.21 pH
   * - kit's estimate of R
     - 0.5777 ohm
     - 1.386 ohm
   * - model's metal at DC
     - 0.637 ohm (+10.3 percent)
     - 1.829 ohm (+31.9 percent)
   * - model's TopVia2
     - none
     - 4.400 ohm
   * - model's R and Q at 24.125 GHz
     - 0.953 ohm, 7.95
     - 7.025 ohm, 5.13

The test holds the octagon within 10 percent of the kit's L, the metal between 0.67 and 1.5 times the kit's R, and the model's L between half and twice the kit's. The four single TopVia2 cuts of the default inductor3 carry 1.1 ohm each, by the ITF stack and the SG13G2 Process Specification, section 2.14, and set its Q.

Mutual inductance of placed spirals
-----------------------------------

The model has no mutual inductance, so a block that places several spirals estimates it. ``kemiq_spiral::mutual`` sums the Neumann formula over every pair of straight segments of the two spirals' turns, each turn a closed octagon along its centre line, the leads and crossings left out. Parallel and antiparallel segments take Grover's closed form for straight filaments ("Inductance Calculations", 1946), segments at 45 and 135 degrees Grover's form for filaments inclined in one plane, and segments at right angles none. The test ``mutual`` holds the segment formula to hand values (41.86471 pH for two 100 um filaments 10 um apart side by side, 18.16661 pH for two meeting at 45 degrees), two one-turn octagons ten sizes apart to the dipole estimate -μ0 A1 A2/(4π D³) within 2 percent, and the check that reports every pair against a limit to cases just past and just inside it.

Spread of the inductance expressions and range of validity
----------------------------------------------------------

The test ``design`` compares the modified Wheeler and monomial expressions of Mohan et al. with the current sheet over 900 allowed geometries, a grid of both kinds, every allowed turn count, five widths from 2 to 20 um, three spaces and five diameters. For one turn it also compares a circular loop of the octagon's area, μ0 r (ln(8r/g) - 2) with g the geometric mean distance of the w by 3 um bar (Grover, "Inductance Calculations", 1946).

.. list-table::
   :header-rows: 1

   * - Geometries
     - Modified Wheeler
     - Monomial
     - Circular loop
   * - all 900
     - -32.6 to +0.6 percent
     - -11.8 to +14.7 percent
     -
   * - 24 of two turns or more, 150 to 500 pH
     - -0.5 to +0.6 percent
     - -0.5 to +8.5 percent
     -
   * - 75 of one turn
     - -32.6 to +0.6 percent
     - -11.8 to +7.9 percent
     - -31.2 to -5.4 percent

The expressions agree within 9 percent for spirals of two turns or more in the range that this release uses. They part for one turn, where the current sheet takes a sheet of no thickness while TopMetal2 is 3 um thick against a 2 um width, and where the modified Wheeler form, which has no logarithm, falls low at small fill ratios. For the one-turn spirals sized below, the circular loop gives about 21 percent less than the current sheet. The inductance of a one-turn spiral is therefore uncertain by about that much until a field solver or a measurement settles it. The model is meant for widths of 2 to 20 um, up to eight turns and diameters up to 400 um, below 0.7 of the self-resonance.

Spirals of this release
-----------------------

The figures are at 24.125 GHz. Footprint is the area of the IND marker, and the plate capacitance is the total, of which half sits at each terminal of an inductor2 and a quarter at each end of an inductor3. The spirals that the design uses come from the sizing run of the equation engine, ``kemiq size`` with its default options at commit cff267c on 2026-12-21 (Equation engine), except the mixer block's tuned load, which ``kemiq mixer`` sizes on the output wiring of the extracted Gilbert cells. The figures of that tuned load come from ``kemiq size --node-capacitance 138.2e-15`` at the same commit (the wiring run), which sizes the same two geometries as ``kemiq mixer`` in ``.ci/run`` on a clean clone of that commit (the cff267c run). The least-footprint hybrid spirals, shown for comparison, come from the test ``design``.

.. list-table::
   :header-rows: 1

   * - Spiral
     - Geometry
     - L at 24.125 GHz
     - R
     - Q
     - Plate
     - Footprint
     - Run
   * - tuned load without wiring, outp to outn, inductor3
     - w = 3.9 um, s = 2.1 um, d = 49.2 um, nr_r = 2
     - 442.05 pH
     - 3.695 ohm
     - 17.92
     - 44.25 fF
     - 13794 um²
     - the sizing run
   * - mixer block's tuned load, outp to outn with vcc at the tap, inductor3
     - w = 3.9 um, s = 2.1 um, d = 41.51 um, nr_r = 2
     - 368.03 pH
     - 3.433 ohm
     - 16.09
     - 40.21 fF
     - 12199 um²
     - the wiring run
   * - mixer block's tuned load, across outp and outn, inductor2
     - w = 3.9 um, s = 2.1 um, d = 74.22 um, nr_r = 2
     - 695.15 pH
     - 4.581 ohm
     - 22.57
     - 55.39 fF
     - 19662 um²
     - the wiring run
   * - even-mode inductor, per quad tail
     - w = 2 um, s = 2.1 um, d = 80.6 um, nr_r = 2
     - 831.67 pH
     - 10.043 ohm
     - 12.48
     - 49.67 fF
     - 19351 um²
     - the sizing run
   * - hybrid L1
     - w = 2 um, s = 2.1 um, d = 96.99 um, nr_r = 1
     - 329.53 pH
     - 3.174 ohm
     - 15.74
     - 28.09 fF
     - 21476 um²
     - the sizing run
   * - hybrid L2
     - w = 2.19 um, s = 2.1 um, d = 72.34 um, nr_r = 1
     - 233.02 pH
     - 2.351 ohm
     - 15.03
     - 22.47 fF
     - 15489 um²
     - the sizing run
   * - hybrid L1, least footprint
     - w = 2 um, s = 2.1 um, d = 35.91 um, nr_r = 2
     - 329.60 pH
     - 7.607 ohm
     - 6.55
     - 28.33 fF
     - 9689 um²
     - test ``design``
   * - hybrid L2, least footprint
     - w = 2 um, s = 2.1 um, d = 26.02 um, nr_r = 2
     - 233.04 pH
     - 7.068 ohm
     - 4.99
     - 23.60 fF
     - 7998 um²
     - test ``design``

The tuned load is sized self-consistently. The first round takes the equation engine's L = 1/(16 (πf)² (C + C_other/4)), with C the output capacitance of an idle quad transistor and C_other the rest of the node, without the spirals' plates. Each round sizes the spirals for the last L and adds their plates at the outputs to C_other, a quarter of the inductor3's, because each half-winding puts half of its own at either end, and half of the inductor2's. The sizing run settled on the single inductor3 above. With 138.2 fF of wiring on the node the formula asks less than the least inductor3 that carries the DC, so the wiring run keeps that inductor3 and adds the inductor2 across the outputs, with a Q at least that of the inductor3 (Equation engine, Tuned load). The even-mode inductor is sized in the same way from 27.45 fF, half a conducting quad transistor, and half of its own plate capacitance, the half at the quad tail, because the other half sits on the decoupled node. Its spiral puts 24.84 fF on the tail and brings the inductance from 1585.7 pH down to 832.44 pH. It carries no DC and has no floor on its width or its TopVia2 cuts beyond the PCell's.

Each half of the inductor3 carries the DC of its side, half the tail, because the conducting quad pair splits the tail between the outputs whether the LO runs or stops (design review, W6). The sizing takes it as half of 15 mA plus 25 percent, 9.375 mA, the 25 percent standing for the largest tail over the corners and the supply range. The SG13G2 Process Specification, section 2.15, rates TopMetal2 at 16 mA/um and TopVia2 at 10 mA per cut for 11 years at 105 °C. Black's equation with an activation energy of 0.8 eV and a current exponent of 2 (design review, M4) keeps that lifetime at 125 °C with 0.540 of those densities, so the sizing asks for w of at least 1.09 um and, on spirals that have vias, 2 TopVia2 per side. The PCell draws two TopVia2 per side from w = 3.9 um (Allowed geometry), and both inductor3 spirals above are that wide. The vcc lead at the tap carries the DC of both sides, 18.75 mA (Current density, Spiral cells). The inductor2 across the outputs carries no DC, because outp and outn sit at the same DC level, and its only floor beyond the PCell's is the Q of the inductor3.

The hybrid's spirals carry no DC and are sized for a Q of 15 or more, the Q that finding R8 of the design review of the architecture assumes for the quadrature error at slow_hot. Their least-footprint forms have two turns of 2 um, whose four single TopVia2 cuts add 4.4 ohm and hold Q near 5 to 7. The one-turn forms reach a Q of 15 at about twice the footprint and carry the inductance uncertainty of one-turn spirals given above.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Use
   * - ``Geometry::new(kind, width_nm, space_nm, diameter_nm, turns)``
     - an allowed geometry, or ``SpiralError::Geometry`` naming the values and the reason
   * - ``min_diameter_nm``, ``topvia2_per_side``, ``min_width_for_topvia2``
     - the PCell's own minimum d and via count
   * - ``Process::from_env()``
     - the stack and plate coefficients of the kit under PDK_ROOT, or ``SpiralError::Stack``
   * - ``evaluate(geometry, process, frequency_hz)``
     - the model at one frequency: ``network``, ``body_inductance``, ``lead_inductance``, ``resistance``, ``resistance_dc``, ``plate`` and ``drawn``
   * - ``write_include(path, process, frequency_hz)``, ``instance(name, nodes, geometry)``
     - the include file and an instance line
   * - ``size(request, process)``
     - the least-footprint spiral for a ``Request``, or ``SpiralError::Sizing``
