kemiq_gilbert
=============

kemiq_gilbert is one Gilbert cell of the mixer block: the LO quad (xq1 to xq4) and the data sign pair (xq5, xq6), for a 15 mA tail. Each transistor is drawn as npn13G2 devices with Nx = 10 in parallel, because one device cannot carry its current through its own collector contacts within the current-density rule (design review P1, ``doc/current_density.rst``). A quad transistor carries half the tail as DC and a data transistor the whole tail (design review W6), so each quad transistor is two devices and each data transistor three. The netlist names the devices xq1_1, xq1_2 and so on. A conducting quad transistor runs at 0.75 mA per emitter at the nominal tail.

.. list-table::
   :header-rows: 1

   * - Transistor
     - Devices
     - Collector
     - Base
     - Emitter
   * - xq1
     - 2
     - outp
     - lop
     - t1
   * - xq2
     - 2
     - outn
     - lon
     - t1
   * - xq3
     - 2
     - outp
     - lon
     - t2
   * - xq4
     - 2
     - outn
     - lop
     - t2
   * - xq5
     - 3
     - t1
     - ap
     - tail
   * - xq6
     - 3
     - t2
     - an
     - tail

Floorplan
---------

The devices are placed in ten rows of 7.11 um, their substrate rings abutting and tied together in Metal1. From the bottom, the rows hold xq6 on the cell's vertical axis, then xq3 and xq4 side by side, then xq1 and xq2 side by side, then xq5 on the axis. The outp transistors sit in the left column and the outn transistors in the right one, so the cell is mirrored about its vertical axis with outp and outn, lop and lon exchanged, while t1, t2, the tail, ap and an map onto themselves. The cell measures 46.7 um by 80.05 um.

Each output trunk runs over the four quad rows of its side only and meets its port at the height midway between the mean collector connection of the quad pair on t1 and that of the pair on t2. Both pairs therefore reach each output port over equal wire, 7.11 um of trunk from each pair's mean connection, and the output trunks keep away from the data rows and from the t1, t2 and tail trunks. The t1 trunks run from the quad on t1 up through the xq5 rows to a TopMetal1 bar along the top edge that joins them, and the t2 trunks from the quad on t2 down through the xq6 rows to a TopMetal1 bar along the bottom edge. The t2 bar lies as far below the pair on t2 as the t1 bar lies above the pair on t1, so that both pairs also reach their tail ports over equal wire, and the left and right device of each pair reach its bar alike. The tail trunk runs on the axis from the xq5 rows to the bottom edge, over the t2 bar.

Every wire is drawn by the routing module of the drawing crate (``crates/kemiq-layout/src/route.rs``) and sized from the DC of its branch (``doc/current_density.rst``). The plan is drawn in steps: the device rows (``kemiq_layout::rows``), the trunk columns, the base tracks, the output trunks, each fed from its port halfway between its two quad pairs (``kemiq_layout::trunk::FedTrunk``), the t1, t2 and tail trunks with the bars that join them (``kemiq_layout::trunk::Bar``), the quad and data bases, and the ports. The mixer core is to reuse the rows and trunks. Each device's collector bar carries a Via1 row to a Metal2 strap, and two rows each of Via2, Via3 and Via4 lift the collector and the emitter to Metal5 under a TopVia1 row. A TopMetal1 bar 1.9 um tall runs along each collector and each emitter, and the TopMetal2 trunks run vertically across the bars, with two TopVia2 where a bar meets the trunk of its net. Every trunk is 3.86 um wide, the width of those two TopVia2, which is more than any trunk's current needs. The base of each quad device reaches a Metal2 track beside the ends of its pins, the quad on t1 on the outer side and the quad on t2 on the inner side, at 0.425 um from the collector strap in both cases. Two Metal3 lines across the full width between the two quads join lop and lon, and a Metal4 line across the full width between two data rows joins each data base to the cell's edges.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - outp, outn
     - TopMetal2
     - a feed 3.86 um tall from the output trunk to the left (outp) or right (outn) edge, at mid-height of the quad
   * - t1
     - TopMetal1
     - a bar 15.58 um by 1.9 um along the top edge that joins both t1 trunks, for the even-mode inductor
   * - t2
     - TopMetal1
     - a bar 15.58 um by 1.9 um along the bottom edge that joins both t2 trunks, under the tail port, for the even-mode inductor
   * - tail
     - TopMetal2
     - the lower end of the tail trunk on the axis at the bottom edge
   * - lop, lon
     - Metal2
     - base track ends at the top edge, left and right
   * - ap, an
     - Metal4
     - line ends at the left edge (ap) and the right edge (an)
   * - vss
     - Metal1
     - the substrate ring of xq1_1

Wire inductance
---------------

``kemiq wires``, which ``make test`` runs, computes the partial self-inductance of the TopMetal2 path from each quad pair to its port from the written GDS. A path starts at the mean height of the pair's TopVia2 on its trunk and runs along the trunk's centre line, then along the feed or the bar to the middle of the port. Each straight piece is a rectangular bar, L = μ0 l/(2π) (ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)) (Greenhouse, "Design of Planar Rectangular Microelectronic Inductors", 1974), with its width measured in the layout and its thickness from the kit's ITF stack, and the pieces of a path, which meet at right angles, add. The check compares each output's two pairs, outp with outn, and the pair on t1 with the pair on t2, and fails when any difference reaches 2 percent of the tuned load, taken as half the drawn inductance from outp to outn that ``kemiq mixer`` writes to ``build/tuned_load.txt``. A miss fails CI unless it stands in ``signoff/pending`` as a row ``own:wire_inductance:kemiq_gilbert``.

The figures come from ``make wires`` in ``.ci/run`` on a clean clone of commit cff267c on 2026-12-21 (the cff267c run), against 120.32 pH, half the 240.63 pH of the mixer block's tuned load (Equation engine, Tuned load). The sign-off run (below) gave the same path inductances.

.. list-table::
   :header-rows: 1

   * - Path
     - Pieces
     - Inductance
   * - xq1 to outp, xq3 to outp, xq2 to outn, xq4 to outn
     - 7.110 um of trunk and 3.392 um of feed, each 3.86 um wide
     - 2.99 pH
   * - xq1 and xq2 to t1, xq3 and xq4 to t2
     - 31.965 um of trunk, 3.86 um wide, and 5.860 um of TopMetal1 bar, 1.9 um wide
     - 20.06 pH

Every difference is 0.00 pH against a limit of 2.41 pH. Before commit cff267c the tuned load was 1.235 times the formula's value, 233.14 pH in the sign-off run, and the limit 4.66 pH. The layout before this one, with two devices per quad transistor but the output trunks still fed from the top edge, was put through the same check at commit 33556f4 on 2026-12-20. There the pair on t2 met its trunk 56.9 um lower than the pair on t1, and the check gave 1.72 pH against 43.09 pH, a difference of 41.37 pH or 19.4 percent of the 212.97 pH tuned load of that build. The closed form is held to a hand calculation in the cargo test ``bar_by_hand`` (77.52 pH for a TopMetal2 bar 100 um by 4 um by 3 um). The feed pieces are shorter than their width plus thickness, where the closed form is rough, but they are alike in every path that is compared. The path leaves out the TopMetal1 bars, the via stacks and the spread of a pair over two rows, which are alike for both pairs.

Wire resistance
---------------

Every laid-out cell is extracted with ``parasitics = "rc"``. kemiq_gilbert, which holds no MOS device, extracts that way with 42 resistors. The spiral cells kemiq_spiral_default, kemiq_spiral_two_turn and kemiq_spiral_center_tap carry the setting too, but each signs off its own netlist, the kit's inductor with its plate capacitors, whose spiral resistance is the model's, and ``signoff`` extracts them with Magic for the capacitance of the half rule only. In kemiq_gilbert Magic gives no resistance to the wires that end on an npn13G2. Every collector and emitter of the extracted netlist sits on its port node, and the resistors run from the port to nodes that hold wiring capacitance alone. ``kemiq resistance`` (``make resistance``, printed by ``make test``) therefore estimates the resistance of each device pin's path to its port from the written GDS. A path starts on the PCell's own metal, the collector bar under the strap Via1 and the emitter fingers under the PCell's emitter Via1, on the assumption that the model card's re and rcx end at the device's contacts. Each cut array counts as its cuts in parallel, each straight piece of metal as its length over its measured width, and each TopMetal1 bar that collects its current evenly along the TopVia1 row and gives it up at the TopVia2 of the trunk as (a³ + b³)/(3 l² w) squares, where l is the row's length and a and b are the parts of the row outside the crossing. The sheet and cut resistances come from ``data/wire_resistance.txt``, which ``data/wire_resistance.sh`` writes from the SG13G2 Process Specification, sections 2.13 and 2.14. The typical figure takes the target values at 27 °C, and the hot figure the largest values with the metals at 125 °C. The specification gives no temperature coefficient for the cuts. The cargo test ``every_kind_of_step_against_hand_calculation`` holds each kind of step to a hand calculation (0.275 ohm for 25 squares of TopMetal2, 0.9 ohm for ten Via1, 0.01536 ohm for 0.853 squares of TopMetal1).

The figures come from ``make resistance`` at commit 48800ae on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Path
     - Devices
     - Typical
     - Hot
   * - quad collector to outp or outn
     - xq1 to xq4
     - 1.302 to 1.322 ohm
     - 2.698 to 2.734 ohm
   * - quad emitter to the middle of the t1 or t2 bar
     - xq1 to xq4
     - 1.830 to 1.850 ohm
     - 3.698 to 3.734 ohm
   * - data emitter to the tail port
     - xq5, xq6
     - 1.149 to 1.331 ohm
     - 2.376 to 2.706 ohm

The two TopVia2 at each device's crossing with its trunk are the largest part of every path, 0.55 ohm typical (1.1 ohm each by section 2.14), followed by the Via1 row and the three stacked via arrays, about 0.12 ohm each. The trunks and the feed add 0.02 to 0.16 ohm. The data collectors, which meet both t1 or both t2 trunks, are not estimated.

A quad device's emitter reaches its trunk through 1.14 ohm typical (2.36 ohm hot), and the rest of its path to the t port, 0.71 ohm, carries only the even-mode current. The model card of npn13G2 gives re = 7.13 (4/Nx) vbic_re, 2.85 ohm at Nx = 10 and the typical corner, so the wiring adds 40 percent to each quad device's emitter resistance, and 12 percent to its 9.75 ohm of re and 1/gm at 3.75 mA. On the outputs the four collector paths of a side are in parallel, 0.328 ohm typical and 0.679 ohm hot. In series with the four collectors' 109.8 fF (27.45 fF per device, ``doc/mixer.rst``) they load each output like a parallel resistance of 11.0 kohm typical and 5.3 kohm hot at the carrier. The tuned load of that commit, the spiral model's inductor2 of 233.1 pH from vcc to each output, is 2.47 + j35.3 ohm at 24.125 GHz (an ngspice .ac of its subcircuit at the same commit), a Q of 14.3 and a parallel loss of 506 ohm per side, against 50 ohm of design load per side. The collector wiring thus adds 4.6 percent (typical) to 9.5 percent (hot) to the loss conductance of that spiral and 0.4 to 0.9 percent to that of the loaded tank. This comparison predates the tuned load of commit cff267c, an inductor3 with an inductor2 across the outputs, and has not been repeated for it.

The switching study below puts the largest typical resistance of each group in series with every device's collector and emitter, which overstates the emitter path by its 0.71 ohm past the trunk. The differential amplitude falls by 0.076 dB into 50 ohm and by 0.085 dB with the resonating inductor, the same in both cells of a block and in every device group, because the paths of the groups on t1 and t2 and of outp and outn agree within 21 mohm. That is small beside the 1.5 dB margin that the output power must keep at slow_hot, but it is a loss that no signed-off netlist holds, and the hot values double it. The split-net check must therefore carry each device group's collector and emitter resistance, at the hot values at slow_hot, in series with the group's wire inductance.

Sign-off figures
----------------

The figures come from ``.ci/run``, which calls ``make test``, on a clean clone at commit 93c0193 on 2026-12-21 (the sign-off run), which extracted the cell with capacitance only. It passed lock, drc, lvs and pex for kemiq_gilbert. No later commit changes the layout. With ``parasitics = "rc"`` it extracts the same 339.12 fF of wiring and 42 resistors, and passes lock, drc, lvs and pex in ``signoff run signoff/kemiq.toml --only lock,drc,lvs,pex`` at commit 451a9e9 and in the two-core run of ``doc/mixer.rst`` at commit 560fd4a (2026-12-21). The layout before it, with four devices per quad transistor and the output trunks fed from the top edge, was run through ``make views`` and ``signoff run signoff/kemiq.toml --only drc,lvs,pex`` at commit 47ecfff on the same day (the earlier run). The first layout, one device per transistor with Metal3 trunks, gave 996.11 um² and 103.84 fF in its sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Earlier run
     - Sign-off run
   * - area
     - 4797.96 um²
     - 3738.30 um²
   * - wiring capacitance of outp (and of outn)
     - 139.90 fF
     - 68.73 fF
   * - of which to t1
     - 44.59 fF
     - 23.42 fF
   * - of which to t2
     - 44.21 fF
     - 20.30 fF
   * - of which to vss
     - 43.18 fF
     - 19.89 fF
   * - wiring capacitance of the whole cell
     - 524.42 fF
     - 339.12 fF
   * - worst current-density margin
     - +8.2 percent, the collector contact bars of each data device
     - +8.2 percent, the same bars
   * - DRC, LVS, extraction
     - clean, 22 devices and 10 ports matched
     - clean, 14 devices, six transistors once parallel devices are merged, and 10 ports matched

Halving the quad devices accounts for most of the drop, about 5.9 fF to the emitter net and 5 fF to vss for each of the four quad devices on an output, which is close to what each of the eight devices carried before. That division is read off the totals and was not isolated by an extraction of its own, and the same holds for the cause of the 3.1 fF by which outp couples more to t1 than to t2. The layout suggests the collector bar of the upper device on t2, which faces the emitter bar of the lower device on t1 across the middle of the quad.

``kemiq mixer`` sizes the mixer block's tuned load on this wiring. It counts the capacitor between outp and outn twice, because outn moves the opposite way, which gives 69.10 fF per output of the cell in the cff267c run (Equation engine, Tuned load).

The extracted netlist of the sign-off run gives the coupling of each net to both halves of every differential pair (``kemiq coupling``, printed by ``make test``). The pairs that the mirror maps onto each other agree exactly: t1 and t2 to outp and outn, the tail, ap and vss to outp and outn, and t2 to lop and lon. The cell is not mirrored about a horizontal axis, because every device has its emitter below its collector, so the pairs on t1 and t2 differ by up to 11.5 percent (vss to t1 and t2) and 5.3 percent (the tail to t1 and t2). The pairs that stay apart are listed below with their figures. The four ap and an rows follow from the circuit, since ap drives the devices whose collector is t1 and an those whose collector is t2, and so do the outp and outn rows to t1 and t2. The LO rows follow from lop and lon crossing the cell at two heights, 0.7 um apart, between the two quads, where lop lies nearer the emitter stacks of the quad on t1 and lon nearer the collector stacks of the quad on t2.

.. list-table::
   :header-rows: 1

   * - Net
     - Pair
     - To the p half
     - To the n half
     - Mismatch
   * - outp
     - lop, lon
     - 1.253 fF
     - 2.100 fF
     - 40.3 %
   * - outn
     - lop, lon
     - 1.157 fF
     - 2.197 fF
     - 47.4 %
   * - lop
     - outp, outn
     - 1.253 fF
     - 1.157 fF
     - 7.7 %
   * - lon
     - outp, outn
     - 2.100 fF
     - 2.197 fF
     - 4.4 %
   * - lop
     - t1, t2
     - 5.519 fF
     - 3.541 fF
     - 35.8 %
   * - t1
     - lop, lon
     - 5.519 fF
     - 3.720 fF
     - 32.6 %
   * - outp, outn
     - t1, t2
     - 23.42 fF
     - 20.30 fF
     - 13.4 %
   * - vss
     - t1, t2
     - 21.11 fF
     - 23.87 fF
     - 11.5 %
   * - tail
     - t1, t2
     - 36.23 fF
     - 38.26 fF
     - 5.3 %
   * - ap
     - t1, t2
     - 2.906 fF
     - none
     - 100 %
   * - an
     - t1, t2
     - none
     - 2.922 fF
     - 100 %

Switching
---------

``benches/study/gilbert_tran.sh`` runs the extracted cell for 1.2 ns at the typical corner with a 15 mA ideal tail, the LO at 0.15 V peak per base around 3.0 V, the data pair at 2.3 V plus and minus 0.3 V, and 50 ohm from each output to 3.3 V, and takes the fundamental over the last twenty carrier periods. It runs three netlists of the same layout: the RC netlist that ``signoff extract`` writes with the cell's ``parasitics = "rc"``, the netlist of a copy of the configuration without that line (capacitance only), and the RC netlist with the largest typical path resistance of each group from ``kemiq resistance`` in series with every device's collector and emitter (above). A second run of each adds an ideal 280 pH inductor beside each 50 ohm resistor, which resonates the output node near the carrier (the largest amplitude of a sweep from 220 to 340 pH in the same setup). Ideal square-wave switching into 50 ohm gives 0.955 V. The run at commit 48800ae on 2026-12-21 printed these differential amplitudes, with 14.96 mA from the supply in each.

.. list-table::
   :header-rows: 1

   * - Netlist
     - 50 ohm
     - 50 ohm and 280 pH
   * - capacitance only
     - 0.6116 V
     - 0.9468 V
   * - RC, as signed off
     - 0.6117 V
     - 0.9461 V
   * - RC with the wire resistance to each device
     - 0.6064 V
     - 0.9369 V

The RC netlist moves the amplitude by 0.07 percent at most, because its resistors lead only to wiring capacitance, while the resistance that extraction leaves out costs 1.0 percent. The capacitance-only figures equal those of the run of 2026-12-21 at commit e8e9e65, whose layout is the same (0.612 V and 0.947 V). The sweep itself was run on 2026-12-20 on the layout before the t1 and t2 bars, whose output nodes carry the same wiring. The output node therefore holds about 155 fF. The layout before it gave 0.395 V without the inductor and 0.993 V with 140 pH (about 310 fF), and the first layout 0.812 V without it.
