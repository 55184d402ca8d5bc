Quadrature hybrid
=================

The quadrature hybrid splits one LO polarity into the 0 and 90 degree phases that the mixer blocks take. It is the lumped branch-line network of the thesis "Design of an E-band QPSK Modulator Employing a Novel Power Combining Strategy", section 3.6.2 and figure 3.14: a series inductor in each of the four arms of the ring and a shunt capacitor at each of its four nodes. The arms from in to through and from coupled to the isolated port carry L2 = Z0/(2 sqrt2 pi f), the other two L1 = Z0/(2 pi f), and every node C = (1 + sqrt2)/(2 pi f Z0). The modulator feeds each LO polarity into its own hybrid, so the block is single-ended. The isolated port is terminated inside the block by 50 ohm of rppd.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - one LO polarity from 50 ohm
   * - through
     - output
     - the phase that feeds lo90, leading coupled by 90 degrees
   * - coupled
     - output
     - the phase that feeds lo0
   * - vss
     - supply
     - ground, the capacitors' return and the substrate

The block is drawn as two cells. kemiq_hybrid_core holds the four cap_cmim, the termination, the node wires and a substrate tie, with each spiral's terminals as labelled pins. kemiq_hybrid places the core and four spiral cells, each the kit's inductor2 PCell over a slotted Metal1 shield tied to vss. ``kemiq hybrid`` writes both schematics and both layouts.

Sizing
------

At 24.125 GHz and Z0 = 50 ohm the equation crate gives L1 = 329.85 pH, L2 = 233.24 pH and C = 318.54 fF. The block is drawn for these values scaled to a centre 1 percent above the carrier, 24.366 GHz (326.59 pH, 230.93 pH and 315.38 fF), for the reason given under Centring below.

Each spiral is sized for its arm less the node wire in series with it. That wire runs from the capacitor of one node along the core's edge to the spiral's first pin, and from its second pin through a short stub and along the next edge to the next capacitor. Its partial self-inductance is computed from the drawn lengths with the rectangular-bar closed form of the spiral model (Greenhouse, "Design of Planar Rectangular Microelectronic Inductors", 1974), 2 um wide and 3 um thick TopMetal2, and comes to 61.09 pH for every arm. The netlists carry it: every spiral instance passes it to the model as its parameter lead, which adds it in series and scales it with lscale like the spiral's own inductance. The kit's KLayout LVS accepts the parameter. The core grows with the spirals and the lead with the core, so the sizing repeats until the geometries settle. The core never shrinks from one round to the next, so that the rounds cannot swap between two sizes.

Both spirals are one-turn inductor2 of the same width, the least width from the PCell's 2 um up at which both reach Q 15 (design review R8). That is 2.62 um:

.. list-table::
   :header-rows: 1

   * - Arm
     - Spiral
     - L at 24.125 GHz
     - Q
     - With the lead
   * - in to through, coupled to iso
     - d = 55.91 um
     - 169.70 pH
     - 15.02
     - 230.79 pH
   * - through to coupled, iso to in
     - d = 83.56 um
     - 265.26 pH
     - 17.22
     - 326.35 pH

Each node's cap_cmim is C less half the plate capacitance of each of its two spirals (22.46 fF in all, from the spiral model) and less the node's wiring in the extracted core. That wiring is read from ``data/hybrid_wiring.txt``, which ``make hybrid-wiring-data`` writes from ``signoff extract`` of kemiq_hybrid_core: 10.81 fF on in, through and coupled and 15.74 fF on iso, where the termination and its via stack add. The capacitors follow the wiring and the wiring follows the capacitors by about half a femtofarad, so the file is written twice after a change. ``make hybrid-wiring``, which ``make test`` runs, extracts the core again and fails when any node differs from the file by 1 fF or more. This gives cap_cmim squares of 13.66 um (282.67 fF) on in, through and coupled and 13.54 um (277.93 fF) on iso. The termination is four rppd bars of 2 um by 1.275 um in parallel, 50.06 ohm.

Layout
------

The spirals stand around the core like the blades of a pinwheel. Each spiral cell is turned a quarter further than the one before, with its pin pair at a corner of the core, so that its leads point into the core and each node wire runs along one edge from one spiral's pin to the next spiral's. The core is 96.55 um square and the block 399.19 um by 343.89 um. Each cap_cmim hangs from the middle of its node wire under a TopMetal2 pad on its top plate. The four bottom plates meet at the vss port in the centre over a Metal5 cross, so that each capacitor returns its current over a few squares of metal, and each also reaches a Metal1 ring with the core's substrate tie through a via stack. The ring runs under the frames of the four spiral shields and ties them to vss. The termination stands beside the iso capacitor, one end stacked up to the capacitor's pad and the other on Metal1 to the ring.

The first drawing joined the bottom plates only through the ring to a vss port at one corner. Magic's RC extraction then left several ohms of Metal1 ring in series with each capacitor, and the insertion loss at tt came out 5.14 and 5.18 dB, about 1.1 dB above the same spirals with ideal capacitors. The Metal5 cross took 0.65 dB of that back.

The spiral model has no mutual inductance, so ``kemiq hybrid`` estimates the mutual inductance of every pair of spirals as placed, from the Neumann formula over the straight segments of their octagonal turns (``kemiq_spiral::mutual``: Grover's closed forms for parallel and inclined filaments), and fails when any pair reaches 1 percent of the smaller spiral. The leads are left out of the estimate. Neighbouring spirals stand 90.58 um apart edge to edge, less than the outer diameter of the larger one, and the largest mutual inductance is 0.394 pH, 0.232 percent of the smaller spiral.

Sign-off
--------

kemiq_hybrid_core passes drc, lvs and pex with ``parasitics = "rc"``. kemiq_hybrid passes drc and lvs, the latter with the kit's KLayout deck, which recognises the four inductor2 and compares their w, s, d and nr_r. Its pex takes the assembled netlist ``build/kemiq_hybrid.extracted.spice``, which ``kemiq hybrid-assemble`` writes from the core's extraction: the extracted core inline, one inductor2 instance per spiral between its terminals with the deck's d and its lead, and each spiral's plate capacitance as plain capacitors at those terminals. The build remakes it, so a fault's build does too. It holds 48.53 fF of the core's extracted wiring and 89.82 fF of plates, 138.35 fF in all, as ``kemiq hybrid-assemble`` prints and ``signoff``'s pex reports. The 48.53 fF is Magic's extraction of the same layout without the spiral cells. Magic's extraction of the whole block is not printed, because ``signoff extract`` of kemiq_hybrid returns the assembled netlist that the block names in ``extracted``, and ``signoff``'s pex holds that netlist against Magic's own without printing Magic's figure.

The balance bench, ``benches/balance.sp``, drives in from a 50 ohm source and loads through and coupled with 50 ohm. An .ac over 23.5 to 24.5 GHz at 10 MHz steps prints quad_err_deg, the largest deviation of the phase of v(through)/v(coupled) from 90 degrees, lo90_lead_deg, that phase where it lies farthest from 90, and amp_imb_db, the largest magnitude of their ratio in dB. A second .ac at 24.125 GHz prints the insertion loss to each output, il_through_db and il_coupled_db, 3.01 dB each for a lossless hybrid. ``tests/balance_test.py`` runs the deck on ideal stand-ins: the hand values give 90 degrees and 0 dB at 24.125 GHz to within 1e-6, and at 23.5 GHz the phase and ratio of a nodal analysis of the ideal network written into the test (90.1327339 degrees, -0.0677454 dB, from ``tests/cases/balance/hand_values.py``). Other stand-ins put the worst point at either band edge with either sign, make either output the louder, and exchange the outputs, and four broken inputs fail the run.

The figures below come from ``signoff sim signoff/kemiq.toml balance`` on the extracted block at commit e18e7fd, 2026-12-21, and ``.ci/run`` on a clean clone of that commit judged the same rows (the e18e7fd run).

.. list-table::
   :header-rows: 1

   * - Corner, lscale
     - quad_err_deg
     - lo90_lead_deg
     - amp_imb_db
     - il_through_db, il_coupled_db
   * - tt
     - 0.81
     - 89.19
     - 0.19
     - 4.48, 4.45
   * - slow_hot
     - 1.27
     - 91.27
     - 0.11
     - 4.67, 4.62
   * - fast_cold
     - 2.86
     - 87.14
     - 0.58
     - 4.60, 4.31
   * - tt, 0.93
     - 1.16
     - 88.84
     - 0.61
     - 4.77, 4.47
   * - tt, 1.07
     - 1.25
     - 91.25
     - 0.05
     - 4.43, 4.47
   * - slow_hot, 0.93
     - 0.13
     - 90.13
     - 0.20
     - 4.69, 4.64
   * - slow_hot, 1.07
     - 3.98
     - 93.98
     - 0.28
     - 4.85, 4.66
   * - fast_cold, 0.93
     - 4.18
     - 85.82
     - 1.15
     - 5.13, 4.36
   * - fast_cold, 1.07
     - 2.00
     - 88.00
     - 0.18
     - 4.31, 4.32

The rows quadrature (at most 5 degrees, 2.86 at worst), quadrature_lead (85 to 95 degrees, 87.14 to 91.27) and quadrature_lscale (at most 5 degrees with every series inductance 7 percent low and high, 4.18 at worst) are met at every corner.

Centring
--------

The quadrature error grows faster below the hybrid's centre than above it. Drawn for the carrier itself, the block met quadrature and quadrature_lead, but quadrature_lscale missed at slow_hot with every inductance 7 percent high, 5.16 degrees, while fast_cold with it 7 percent low kept more than a degree to spare. Centred 2 percent above the carrier the miss moved to fast_cold with the inductance 7 percent low, 5.01 degrees. At 1 percent both ends met, 4.13 degrees at worst, and at 1.5 percent 4.43 degrees. These builds were run on 2026-12-21 in the working tree that became commit e18e7fd, with the centre passed to the sizing through an environment variable that was taken out again, each through ``signoff sim signoff/kemiq.toml balance`` on the extracted block. 1 percent was kept (``CENTRE_ABOVE_CARRIER``).

Limits of the method
--------------------

- The insertion loss is 1.3 to 2.1 dB above the 3.01 dB of a lossless hybrid. About 1 dB of it is the spirals' resistance at Q 15 to 17 (the same deck with ideal capacitors and the spiral model gives 4.00 and 4.04 dB), and the rest is the extracted wiring and the capacitors' return. No row holds the insertion loss, and the LO buffers of the next release must make it up.
- The spirals have one turn, for Q. The spiral model's closed forms agree within about 21 percent for one-turn spirals (``doc/spiral_model.rst``), three times the 7 percent band of the quadrature_lscale row, so that row does not bound the model's own error here.
- The lead is a partial self-inductance of straight bars. The mutual inductance between the node wires, and between a node wire and the spirals, is left out, and so are the leads in the mutual-inductance estimate.
- The termination's far end reaches vss over the Metal1 ring, whose resistance is in the extracted netlist but not in the sizing of the rppd.
- The block carries no DC, so its wires are not held to the current-density rule by ``kemiq currents``.
- Magic extracts the rppd bars with four small nets of their own, tied to ground through 1e15 ohm in the netlist, each with about 0.4 fF to vss.
