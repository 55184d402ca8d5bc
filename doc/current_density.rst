Current density
===============

Every strap, trunk, contact and via array of a cell must carry the largest DC current of its branch within the kit's limits, derated from their rated 105 °C to the die's 125 °C plus the self-heating of the device below. ``kemiq currents --cell NAME GDS`` builds the branch description of the cell from the same placement that ``kemiq build`` draws, reads the written GDS back with the kit's PCell views flattened into it, and measures every section of every branch. It prints one line per section with the drawn and needed width or cut count and the margin, then the worst section, and exits with an error naming each section that falls short. Nothing in ``signoff`` checks current density, so this check is the project's own.

Kit limits
----------

The SG13G2 Process Specification, Rev. 1.2, section 2.15, gives the largest current of each metal and cut for 11 years at 105 °C with less than 0.01 percent failures (appendix A.v). ``data/current_limits.sh`` extracts those rows with ``pdftotext -layout`` into ``data/current_limits.txt``, which is committed, so the check needs neither the PDF nor poppler-utils. The check refuses a missing table, a row that is missing, repeated or garbled, a unit other than the expected one, and a table rated at another temperature than the derating assumes.

.. list-table::
   :header-rows: 1

   * - Layer
     - Rating
     - Narrow lines
   * - Metal1
     - 1 mA per um of width
     - 0.36 mA for widths of 0.16 to 0.36 um
   * - Metal2 to Metal5
     - 2 mA per um of width
     - 0.6 mA for widths of 0.2 to 0.3 um
   * - TopMetal1
     - 15 mA per um of width
     -
   * - TopMetal2
     - 16 mA per um of width
     -
   * - Cont
     - 0.3 mA per contact
     -
   * - Via1 to Via4
     - 0.4 mA per via
     -
   * - TopVia1
     - 1.4 mA per via
     -
   * - TopVia2
     - 10 mA per via
     -

Derating
--------

By Black's equation the lifetime is proportional to J^-n exp(Ea/kT). Keeping the rated lifetime at a temperature T therefore scales every rating by exp(Ea/(n k) (1/T - 1/T_rated)) with T_rated = 378.15 K. The kit states no activation energy or exponent, so the check uses Ea = 0.8 eV and n = 2 as design review M4 takes them, through ``derating`` in the equation crate.

A section over a device is derated at 125 °C plus the device's self-heating, Rth IC VCE. Rth comes from the VBIC model card of npn13G2 in the kit's ngspice models, where the subcircuit sets rth = selft 3.26e3 (4/Nx)^0.9 K/W with selft = 1. The check reads that expression from the kit at run time and evaluates it with the subcircuit's own parameters, which gives 1429 K/W for Nx = 10. The collector current is that of one device at the tail current times the tail factor (below), 4.69 mA for a quad device and 6.25 mA for a data device of kemiq_gilbert, and VCE is taken from the node table of the architecture at 3.3 V (1.2 V for a quad device, 0.7 V for a data device). Rth describes the rise of the junction, and the check applies it to the metal above the device, which lies farther from the heat source.

.. list-table::
   :header-rows: 1

   * - Section
     - Power
     - Temperature
     - Derating
     - Metal2
     - Via1
   * - away from any device
     -
     - 125.0 °C
     - 0.5398
     - 1.080 mA/um
     - 0.216 mA
   * - over a data device
     - 4.38 mW
     - 131.3 °C
     - 0.4507
     - 0.901 mA/um
     - 0.180 mA
   * - over a quad device
     - 5.63 mW
     - 133.0 °C
     - 0.4286
     - 0.857 mA/um
     - 0.171 mA

Branches
--------

In a held state the conducting data transistor carries the whole tail as DC, and so do the cell-select device and the tail below it. A quad transistor carries half of it. The two quad bases of a pair are biased from one divider through equal resistors, so with the LO stopped the pair splits the tail, and with the LO running each device conducts for half of every carrier period, which again gives half the tail as DC (design review W6). Each path is sized for its share of the tail current times a tail factor, 1.25 by default, which stands for the largest tail over the corners and the supply range until the mixer block's supply bench prints it. With the 15 mA tail this is 9.375 mA per quad transistor and 18.75 mA per data transistor. Each transistor of kemiq_gilbert is drawn as several npn13G2 with Nx = 10 in parallel (design review P1), two for a quad transistor and three for a data transistor, so each device carries 4.69 mA or 6.25 mA. The output trunks and the LO tracks and lines serve one quad transistor, and the t1, t2 and tail trunks and the data tracks and lines the whole tail. The base paths carry those currents over a current gain of 100. The least gain that the kit's model gives at 18.75 mA and VCE = 1.2 V with Nx = 10 is 150 (hbt_wcs at 125 °C, with self-heating, in an ngspice .dc run of 2026-12-20), and the process specification's least gain is 300 (section 3.1, at VBE = 0.7 V).

``GilbertCell::branches`` describes the paths from the placement that ``GilbertCell::layout`` uses. Each device has a collector, an emitter and a base branch at its own current, which run from the PCell's contacts or vias up the via stack to the TopVia2 where its TopMetal1 bar meets the TopMetal2 trunk of its net. Each trunk, base track and line that joins several devices is a branch of its own at the current of the whole transistor that it serves: 9.375 mA for an output trunk and the feed beside it, 18.75 mA for a t1, t2 or tail trunk, and 0.094 mA or 0.1875 mA for a quad or data base track or line. A TopMetal1 bar is held to the device's whole current on the longer side of its trunk, although the current divides between the two sides, and a data device's collector bar, which meets the t1 or t2 trunk on both sides of the axis, is held to its whole current at the left crossing.

.. list-table::
   :header-rows: 1

   * - Section
     - Layer
     - What is measured
     - Temperature
   * - contact bars
     - Cont
     - the PCell's contact bars under the C or B pin bar
     - the device
   * - pin bar
     - Metal1
     - the PCell's C bar along its length, which the current crosses from the contact bars to the Via1 row, and the B bar across its width beside the stub that feeds it
     - the device
   * - strap Via1
     - Via1
     - the generator's Via1 row along the C bar
     - the device
   * - emitter Via1
     - Via1
     - the PCell's Via1 under its Metal2 E bar
     - the device
   * - Via2 stack, Via3 stack, Via4 stack
     - Via2 to Via4
     - the two rows of each layer under the TopVia1 row of the C or E bar
     - the device
   * - TopVia1 row
     - TopVia1
     - the row under the TopMetal1 bar
     - the device
   * - TopMetal1 bar
     - TopMetal1
     - across the bar beside its trunk, on the longer side
     - the device
   * - TopVia2
     - TopVia2
     - where the bar meets its trunk
     - the device
   * - stub Via1
     - Via1
     - the Via1 from the base stub onto the base track
     - the device
   * - trunk
     - TopMetal2
     - across the trunk where it carries the whole transistor, between the feed and the quad on t1 for outp and outn, between the quad and the data rows for t1 and t2, between the two quads for the tail
     - the hottest device under the trunk
   * - feed
     - TopMetal2
     - across the output port, where the output trunk's current leaves the cell
     - the hottest device under the output trunk
   * - bar, TopVia2
     - TopMetal1, TopVia2
     - across the t1 or t2 bar between its left trunk and the axis, and the TopVia2 at each trunk, held to the current of one quad transistor because the bar lies in parallel with the data devices' collector bars
     - the die
   * - track, line, joint
     - Metal2, Metal3, Metal4, Via2, Via3
     - across each base track and LO or data line, and the two cuts at each joint
     - the hottest device under it, or the die

A metal section's drawn width is the length of merged metal of its layer along a cut line across the conductor. Where that width lies in the narrow-line range of Metal1 to Metal5, the line is rated as a whole, and below that range it is rated by width. A cut section counts the cuts whose centres lie in its region, and needs ceil(I/(I_cut derating)) of them. Section 2.15 rates a square contact only, while the npn13G2 PCell draws its contacts as bars 0.16 um wide (ContBar, SG13G2 Layout Rules, section 5.15). A bar is therefore counted as the number of 0.16 um squares at the 0.36 um pitch of a contact array (Cnt.a and Cnt.b1, section 5.14) that fit along it, which is five for the 1.65 um collector bar and four for the 1.52 um base bar. A section whose cut line finds no metal or whose region finds no cut fails, and an empty branch list is refused.

Spiral cells
------------

No block built so far passes DC through kemiq_spiral_default, kemiq_spiral_two_turn or kemiq_spiral_center_tap. Each spiral cell holds the largest DC current of its winding in any built block, zero for each today, and ``kemiq currents --cell NAME GDS`` reports the capacity of each section, the largest DC current that it carries within its limit derated to 125 °C. Every section is then judged at the cell's current. The cell's capacity is the least of its sections, and the report names that section and every other section of equal capacity. A section whose cut line finds no metal or whose region finds no cut fails at any current, zero included. Each half of the mixer's centre-tapped tuned load will carry the collector current of its side, half the tail times the tail factor (9.375 mA), and a spiral cell placed there is judged at that current. The inductor2 that the mixer block places across outp and outn, where the least inductor3 that carries that current is too large for the tank, carries no DC, because both outputs sit at the same DC level (Equation engine, Tuned load).

``SpiralCell::branches`` describes one branch from la through every turn, underpass and TopVia2 array to lb. Each cut line and region is placed on what the kit's PCell drew in the device view, and is measured in the written cell, where the PCell's leads are paths and are read as their outlines.

.. list-table::
   :header-rows: 1

   * - Section
     - Layer
     - What is measured
   * - lead la, lead lb
     - TopMetal2 for one turn, TopMetal1 for more
     - across the lead at the PCell's pin, where the cell's port is drawn
   * - lead la vias, lead lb vias
     - TopVia2
     - the array that joins a TopMetal1 lead to the winding
   * - turn N left, turn N right
     - TopMetal2
     - across the straight side of each turn on the horizontal centre line of the IND marker, turn 1 innermost
   * - underpass N left vias, underpass N right vias
     - TopVia2
     - the array at either end of each TopMetal1 underpass
   * - underpass N left end, underpass N right end
     - TopMetal1
     - across the straight end of the underpass at the inner edge of its array, where the whole current has passed the cuts

In the view, each cut line must cross exactly one piece of its metal, with both ends of that crossing on edges at right angles to the line, and the centre line must cross nr_r straight sides on either half of the winding. TopVia2 cuts are grouped into arrays by the TopMetal1 and TopMetal2 shapes that they join. Each TopMetal1 lead must reach the winding through one array, and the view must hold nr_r - 1 underpasses with one array at either end. A view drawn otherwise is refused. The leads are measured even where they are as wide as the winding, because beyond one turn they are TopMetal1, which is rated below TopMetal2.

A horizontal or vertical cut line reads a 45-degree piece as about 1.41 times its width, so the winding is cut across its straight sides. Those are its narrowest places, exactly w wide, while the 45-degree pieces of TopMetal2 are 2.005 um across in kemiq_spiral_default and 4.002 to 4.006 um in kemiq_spiral_two_turn. The 45-degree middle of the TopMetal1 underpass is 3.981 um across, 0.5 percent under its ends, and is not measured. At that width it carries 32.23 mA, above the TopVia2 arrays that limit the cell.

The figures below come from ``kemiq currents --cell NAME`` on the cells in ``build``, and again on cells built from device views freshly drawn by the kit's PCells, with the same result. Both cells carry no DC in any built block and pass.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sections
     - Capacity
     - Limited by
   * - kemiq_spiral_default
     - 4
     - 17.27 mA
     - the leads and both straight sides alike, TopMetal2 2.000 um (16 mA/um x 2 um x 0.5398)
   * - kemiq_spiral_two_turn
     - 12
     - 21.59 mA
     - all four TopVia2 arrays alike, 4 cuts each (4 x 10 mA x 0.5398)
   * - kemiq_spiral_center_tap
     - 16
     - 21.59 mA
     - the TopVia2 arrays of both leads and of the underpass, 4 cuts each, on both halves alike

The TopMetal1 leads and underpass ends of kemiq_spiral_two_turn carry 32.39 mA and its turns 34.55 mA. At the 9.375 mA of one side of a tuned load, a spiral drawn like kemiq_spiral_default would keep a margin of 84.2 percent (17.27 mA) and one drawn like kemiq_spiral_two_turn of 130.3 percent (21.59 mA). The whole tail, 18.75 mA, which the sizing took before the half-tail rule, would have left the first 7.9 percent short. With w under about 3.9 um the PCell draws one TopVia2 per crossing (design review M3), which carries 5.40 mA at 125 °C. kemiq_spiral_center_tap, the kit's inductor3 of 5 um, 2.1 um, 80 um and two turns, reported by ``make currents`` at commit a564c5d on 2026-12-21, is judged as two branches from lc, one to la and one to lb, each at the current of its half, through lead lc, its side of the centre-tap bar, its half of the winding, the underpass vias and its lead. Its lead lc, which both halves share, is judged at the current of one half only, while the centre-tapped tuned load of the mixer block passes the DC of both sides through its tap, 18.75 mA. The check must judge lc at that sum before the cell carries DC in a block, and does not yet.

Not covered
-----------

The check covers DC only. AC currents, the RMS current of the LO-driven quad and the peak currents of data edges are not checked. The emitter window and the Metal1 of each emitter finger are not described, because the current there flows sideways over less than 0.3 um from the window to the PCell's Via1, which no cut line describes. The PCell's emitter Via1 array is checked instead. Current along the length of the Metal1 pin bars, the substrate tie and vss, which carry no DC, and heat from neighbouring devices are not covered. The narrow-line rule is applied to the total width on a cut line, also where the line crosses several conductors. VCE at the 3.6 V end of the supply range is not used. No built block passes DC through a spiral, so the spiral cells are checked for capacity only. In kemiq_mixer_core the run to the inductor2 and the even-mode capacitors carry no DC and are not judged, the Metal4 and Metal5 plates of the LO stacks are not measured, and the DC that crosses an LO capacitor's bottom plate or a base resistor between the core's stacks lies in those devices, which the check does not describe. The tail cell's vss column is judged at 18.75 mA in the middle of its port, below the crossing where the bias cell's ground joins it, and the vss track is not added there. The 45-degree middle of a TopMetal1 underpass is not measured (see Spiral cells). In kemiq_gilbert the current crosses the Metal2 collector strap and the PCell's Metal2 emitter bar over about 1.5 um, from the Via1 row to the Via2 rows, along the full 18.5 um of the device. That short crossing and the Metal3 to Metal5 plates between stacked cuts are not measured. The devices sit side by side in up to two columns, and the heat of a neighbour is not added to a device's own.

Routing
-------

The routing module of the drawing crate (``crates/kemiq-layout/src/route.rs``) draws the via stacks, straps, trunks, joints and substrate ties of every cell from the same limits table and derating. Each cut array is filled to its region and refused when it holds fewer cuts than the current of its branch needs, each strap and trunk is made as wide as its current needs (never narrower than a floor the cell gives, such as the width of two TopVia2 across a bar), and a device whose PCell contacts or emitter Via1 fall short of its current is refused before anything is drawn. ``kemiq build`` therefore refuses a layout that would fail the check. The check is still run on the written GDS, because it measures what was drawn and not what the router meant to draw.

kemiq_gilbert today
-------------------

The figures below come from one run, ``kemiq currents --cell kemiq_gilbert build/kemiq_gilbert.gds`` as ``make currents`` ran it in ``.ci/run`` on a clean clone at commit 93c0193 on 2026-12-21 (named "the check run" below). The run checked 305 sections in 30 ms and passed. Every quad device gives the figures of xq1_1 and every data device those of xq5_1. The layout before it, with four devices per quad transistor sized for the whole tail, checked 449 sections with the same per-device figures. The first layout, with one npn13G2 per transistor and Metal2 straps to Metal3 trunks, had 68 of its 96 sections short, the worst at -98.9 percent (0.44 um of Metal2 drawn, 41.5 um needed).

.. list-table::
   :header-rows: 1

   * - Section
     - Drawn
     - Needed, quad device (4.69 mA)
     - Margin
     - Needed, data device (6.25 mA)
     - Margin
   * - collector contact bars
     - 50
     - 37
     - +37.1 %
     - 47
     - +8.2 %
   * - collector pin bar, Metal1
     - 18.500 um
     - 10.938 um
     - +69.1 %
     - 13.866 um
     - +33.4 %
   * - strap Via1
     - 38
     - 28
     - +39.0 %
     - 35
     - +9.6 %
   * - emitter Via1
     - 80
     - 28
     - +192.6 %
     - 35
     - +130.8 %
   * - Via2, Via3 and Via4 stacks
     - 76 each
     - 28
     - +177.9 %
     - 35
     - +119.2 %
   * - TopVia1 row
     - 21
     - 8
     - +168.8 %
     - 10
     - +112.0 %
   * - TopMetal1 bar
     - 1.900 um
     - 0.729 um
     - +160.6 %
     - 0.924 um
     - +105.5 %
   * - TopVia2
     - 2
     - 2
     - +82.9 %
     - 2
     - +44.2 %

Every TopMetal2 trunk is 3.860 um wide, the width of two TopVia2 across a bar. The output trunks and their feeds need 1.367 um at 9.375 mA over a quad device (+182.3 percent), and the t1, t2 and tail trunks 2.734 um at 18.75 mA (+41.2 percent). The base tracks and lines are 0.300 um wide, against 0.109 um needed at 0.094 mA on the quad (+174.3 percent) and 0.200 um at 0.1875 mA on the data pair (+44.2 percent), and each joint holds two cuts where one or two are needed. The t1 and t2 bars are 1.900 um of TopMetal1 against 1.158 um needed at 9.375 mA (+64.1 percent), with two TopVia2 at each trunk where two are needed (+15.2 percent). The worst section of the cell is the collector contact bars of a data device, at +8.2 percent.

The PCell's own contact bars, pin bar and emitter Via1 set the number of devices. The table gives their needed figures for one device at 18.75 mA and 125 °C without self-heating, and the largest current each carries, solved with the device's own self-heating at that current. The generator takes 6.0 mA per quad device and 6.6 mA per data device (``QUAD_DEVICE_CURRENT`` and ``DATA_DEVICE_CURRENT``), just under the contact bars' 6.03 mA and 6.68 mA.

.. list-table::
   :header-rows: 1

   * - PCell item (Nx = 10)
     - Drawn
     - Needed at 125 °C
     - Margin at 125 °C
     - Largest current at 125 °C, over a data device, over a quad device
   * - collector contact bars
     - 50
     - 116
     - -56.8 %
     - 8.10, 6.68, 6.03 mA
   * - collector pin bar, Metal1
     - 18.500 um
     - 34.737 um
     - -46.7 %
     - 9.99, 7.95, 7.07 mA
   * - emitter Via1
     - 80
     - 87
     - -7.9 %
     - 17.27, 12.21, 10.45 mA

One Nx = 10 device per transistor therefore cannot pass at 18.75 mA, nor at the nominal 15 mA. Even with each collector bar counted as ten contacts, its length over the contact width, the bars would carry 16.2 mA at 125 °C. By the bar rule, the 18.75 mA of a data transistor takes three Nx = 10 devices in parallel and the 9.375 mA of a quad transistor takes two, before any heat from neighbouring devices. The cargo test ``one_device_fewer_per_transistor_is_refused_at_the_contacts`` builds the cell with one device fewer in either role, and the router refuses the layout and the branch list at the collector contact bars of the first device.

kemiq_mixer_tail today
----------------------

kemiq_mixer_tail holds the cell-select pairs, the three tail devices and the tail resistor of the mixer core in one column of nine npn13G2 with Nx = 10. From the bottom the column holds the tail devices, the select pair of the second cell and, above a gap that holds the TopMetal1 pads of tail_90 and tail_0, the select pair of the first cell. In a held state one select pair, the tail devices and the resistor each carry the whole tail, 18.75 mA with the tail factor, so each device carries 6.25 mA and each base 0.0625 mA. Each trunk is judged at 18.75 mA where it carries all of it: tail_0 between its pad and the select pair above, tail_90 between the select pair below and its pad, sel between the tail devices and the select pair above them and again in the gap, and the emitter trunk between the tail devices and the top resistor row. Each collector pad is judged at 18.75 mA between its port and its TopVia2, and so are those TopVia2. Each base track carries the base current of its three devices, 0.1875 mA.

The tail resistor is 24 rppd bars in parallel, in three rows of eight under the tail devices, so each head carries 0.781 mA through the PCell's contact bar and the Via1 to TopVia1 stack above it. In each row the TopMetal1 bar over the upper heads meets the emitter trunk on a pad with its own TopVia2, and the vss bar under the lower heads meets a TopMetal2 vss column at the left through TopVia2. These bars and TopVia2 are judged at the row's share, 6.25 mA. The vss column is judged at 18.75 mA at its port, which lies on the crossing of the bottom row. The branches come from the same plan that ``kemiq build`` draws.

The figures below come from ``kemiq currents --cell kemiq_mixer_tail build/kemiq_mixer_tail.gds`` as ``make currents`` ran it on ``build`` at commit 0eb0d88. The run checked 493 sections and passed. Every device gives the figures of a data device of kemiq_gilbert at 6.25 mA (see kemiq_gilbert today), the worst of them the collector contact bars at +8.2 percent. Where two figures are given, the first is that of the top resistor row or of tail_0, whose wiring reaches under the outline of a device, and the second that of the other rows or of tail_90, judged at the die's 125 °C.

.. list-table::
   :header-rows: 1

   * - Section
     - Drawn
     - Needed
     - Heated by
     - Margin
   * - rppd head contact bar, 0.781 mA
     - 5
     - 5
     - die, 125 °C
     - +3.6 %
   * - rppd head TopVia1
     - 3
     - 2
     - die, 125 °C
     - +190.2 %
   * - rppd head Via1 to Via4
     - 24 each
     - 4
     - die, 125 °C
     - +563.3 %
   * - row emitter bar, TopMetal1, 6.25 mA
     - 3.000 um
     - 0.924 um, 0.772 um
     - xqtail_3 at 131.3 °C, die
     - +224.5 %, +288.6 %
   * - row pad TopVia2, 6.25 mA
     - 2
     - 2
     - xqtail_3 at 131.3 °C, die
     - +44.2 %, +72.7 %
   * - row vss bar, TopMetal1, 6.25 mA
     - 3.000 um
     - 0.772 um
     - die, 125 °C
     - +288.6 %
   * - row vss TopVia2, 6.25 mA
     - 2
     - 2
     - die, 125 °C
     - +72.7 %
   * - collector pads, TopMetal1, 18.75 mA
     - 6.000 um
     - 2.773 um, 2.316 um
     - xqsel0_1 at 131.3 °C, die
     - +116.4 %, +159.1 %
   * - collector pad TopVia2, 18.75 mA
     - 6
     - 5, 4
     - xqsel0_1 at 131.3 °C, die
     - +44.2 %, +72.7 %
   * - trunks, TopMetal2, 18.75 mA
     - 3.860 um
     - 2.600 um
     - a device, 131.3 °C
     - +48.5 %
   * - vss column, TopMetal2, 18.75 mA
     - 3.960 um
     - 2.171 um
     - die, 125 °C
     - +82.4 %
   * - base tracks, Metal2, 0.1875 mA
     - 0.300 um
     - 0.200 um
     - a device, 131.3 °C
     - +44.2 %

The worst section of the cell is the contact bar of an rppd head, at +3.6 percent. The resistor sits left of and below the column, and every head lies clear of every device's outline, so the heads are judged at the die's 125 °C. At the 131.3 °C of a tail device they would carry 0.676 mA, 13.5 percent short, and the heat of the resistor's own 7 mW is not added. The rppd body is not described, because the limits table rates metals and cuts only. Its 0.781 mA per bar stays within the 1.30 mA that 1.2 mA/um over 2 um gives at 125 °C, which the sizing of the bar count holds.

kemiq_mixer_core today
----------------------

``kemiq currents --cell kemiq_mixer_core GDS`` checks the wires that the core draws itself. The Gilbert cells, kemiq_mixer_tail and kemiq_mixer_bias are checked on their own lines of ``make currents``. The layout keeps every DC wire of the core in its plan (``CorePlan::wires``) with the rectangles that it draws and the sections that measure them, so one source both draws a wire and lists its branch. ``core_branches`` makes a branch of every wire that carries DC, at the largest DC of that wire, and the layout sizes each cut array of the wire for the same current, so ``kemiq mixer`` refuses a cut array that the check would fail. The command rebuilds the plan from the inputs of ``kemiq mixer`` (``--wiring``, ``--currents``, ``--devices`` and ``--limits``) and refuses a GDS that differs from it by a byte. It prints one line per section and then the worst margin of each kind of wire, and it fails on any short section. No section of the core lies over a device, so every section is judged at the die's 125 °C.

.. list-table::
   :header-rows: 1

   * - Kind
     - Current
     - Sections
   * - trunk
     - 9.375 mA, half the tail times the tail factor
     - across each cell's joint at its output port, and across the trunk halfway between that port and the tap
   * - tap
     - 9.375 mA
     - across the tap between the trunk and the lead
   * - lead
     - 9.375 mA below the tap
     - across the lead halfway between the tap and the run to the inductor3
   * - run
     - 9.375 mA to the inductor3
     - across the run between the lead and the terminal
   * - vcc feed
     - the whole tail and the bias cell's supply, its vcc track
     - the TopMetal2 pad below its lowest cuts, the TopVia2 array and the TopMetal1 bar beside it
   * - tail lead
     - 18.75 mA, the whole tail
     - the TopMetal2 drop between the cell's tail port and the cuts, the TopVia2 array and the TopMetal1 bar beside it
   * - even lead
     - the t1 or t2 keeper's track, from its landing to the cell
     - the t1 lead's vertical, and the t2 lead and its vertical between the landing and the lead
   * - LO branch
     - 0.1875 mA, the whole tail times the tail factor over the current gain of 100
     - the Metal2 stub above the base pin and its Via2, the Metal3 line, the Via3 and Via4 onto the capacitor's plate, the Metal1 head and its Via1 to Via4 to the plate, and the Metal1 pad at the far head
   * - bias route
     - the net's track in the bias cell's channel, 0.1875 mA at each quad bias pad, and the vss track with the bottom resistor row's 6.25 mA at the tail cell's vss crossing
     - the Metal3 run just outside the bias cell, each Metal4 and Metal5 leg in the middle of its longest part that no stack of the route widens, every cut array of the route, and the TopVia2 where the bottom resistor row's vss bar meets the tail cell's vss column

The quad bases of one LO phase draw at most the whole tail over the current gain, and each quad bias pad feeds one such node only. A port's track in the channel carries every terminal on it from its pin, so its current bounds what the pin passes into the core, and every other part of a bias route is judged at it. The run to the inductor2 is drawn and listed in the plan, but carries no DC because outp and outn sit at the same DC level, and so it has no branch.

The vss route lands on TopMetal1 over the tail cell's vss port, which lies on the crossing of the bottom resistor row's vss bar with the TopMetal2 vss column. The bias cell's ground current therefore reaches TopMetal2 through that row's TopVia2, which the tail cell sizes for the row's share alone. The core judges the array at the sum of the row's share and the vss track, and adds rows of TopVia2 of its own above the tail cell's, at their pitch and on a taller TopMetal1 landing, until the array holds the sum. With the committed bias currents the vss track carries 4.767 mA, so the sum is 11.017 mA and needs three cuts where the tail cell draws two (-2.0 percent). The core adds one row of two, and the four cuts keep +96.0 percent (``make currents`` in the CI run of commit 9d848d1, where the check of the core measured 153 sections of 34 branches and passed). signoff's drc, lvs and pex of kemiq_mixer_core passed in the same run.

The figures below come from ``make currents`` on the tree of commit 0ce0d95 on 2026-12-21, with ``data/bias_currents.txt`` as committed. The check of the core measured 152 sections of 33 branches and passed. In the CI run of commit 9d848d1 it measured the tail crossing as well, and the worst margin of each kind below was the same.

.. list-table::
   :header-rows: 1

   * - Kind
     - Worst section
     - Drawn
     - Needed
     - Current
     - Margin
   * - trunk
     - each joint, TopMetal2
     - 3.860 um
     - 1.086 um
     - 9.375 mA
     - +255.6 %
   * - tap, lead, run
     - TopMetal2
     - 5.000 um
     - 1.086 um
     - 9.375 mA
     - +360.6 %
   * - vcc feed
     - TopVia2
     - 6
     - 5
     - 22.985 mA
     - +40.9 %
   * - tail lead
     - TopVia2
     - 4
     - 4
     - 18.75 mA
     - +15.2 %
   * - even lead
     - t2_90 vertical, TopMetal1
     - 2.000 um
     - 0.007 um
     - 0.060 mA
     - +27046.6 %
   * - LO branch
     - Via2 on the stub
     - 1
     - 1
     - 0.1875 mA
     - +15.2 %
   * - bias route
     - vcc run, Metal3
     - 3.925 um
     - 3.923 um
     - 4.235 mA
     - +0.1 %

Every run and leg of a bias route is as wide as its pin, which the channel sizes for the track's current, so the routes of vcc, vss and quad_bias keep 0.1 to 0.2 percent, and the nets drawn at the least width keep far more. Two wires were widened for the check. The vcc feed had two rows of two TopVia2, which carry 21.59 mA at 125 °C. That holds the whole tail, for which 18.75 mA over 5.398 mA a cut gives four cuts, but not with the bias cell's 4.235 mA of supply, for which 22.985 mA needs five. The pad cannot widen, because the inductor3's terminals beside its centre tap leave it no room, so the generator now takes as many rows across it as the current needs, at least two, and moves the runs out until the taller TopMetal1 bar keeps 1.64 um from the t1 lead along the cell's outer edge. With three rows the runs and the inductor terminals stand 0.62 um farther out. The Metal4 verticals to the quad bias pads were as wide as a pad, 1.96 um, where the quad_bias track's 2.413 mA needs 2.235 um, and are now as wide as the pin. ``signoff run --only drc,lvs`` on a scratch copy of the project, with a configuration of kemiq_mixer_core and kemiq_gilbert, passed both on these views, and lvs of the core still refuses the shorted_tail fault.

The cargo tests in ``crates/kemiq-gen/tests/core_current.rs`` build the core over stand-in devices and a stand-in bias cell and check that every kind of wire is a branch at its current, that a current just past the capacity of the weakest section on each of the 13 layers fails that section while one just under it passes, that the vcc feed needs four TopVia2 for the whole tail and five with a 3 mA supply, which it holds in three rows of two, and that the tail cell's two TopVia2 under the vss port hold the bottom row's 6.25 mA with a 4.2 mA vss track while 4.6 mA makes the core add a row of two.
