kemiq_gilbert
=============

kemiq_gilbert is one Gilbert cell of the mixer block: the LO quad (xq1 to xq4) and the data sign pair (xq5, xq6) below it, for a 15 mA tail. Each transistor is drawn as npn13G2 devices with Nx = 10 in parallel, four for each quad transistor and three for each data transistor, because one device cannot carry the tail through its own collector contacts within the current-density rule (design review P1, ``doc/current_density.rst``). The netlist names the devices xq1_1 to xq1_4 and so on. The quad then runs at 0.375 mA per emitter in the conducting transistor at the nominal tail.

.. list-table::
   :header-rows: 1

   * - Transistor
     - Devices
     - Collector
     - Base
     - Emitter
   * - xq1
     - 4
     - outp
     - lop
     - t1
   * - xq2
     - 4
     - outn
     - lon
     - t1
   * - xq3
     - 4
     - outp
     - lon
     - t2
   * - xq4
     - 4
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

The devices are placed in fourteen rows of 7.11 um, their substrate rings abutting and tied together in Metal1. From the bottom, the rows hold xq3 and xq4 side by side, then xq6 and xq5 on the cell's vertical axis, then xq1 and xq2. The outp transistors sit in the left column and the outn transistors in the right one, so the cell is mirrored about its vertical axis with outp and outn, lop and lon exchanged, while t1, t2, the tail, ap and an map onto themselves. The cell measures 46.7 um by 102.74 um.

Each device's collector bar carries a Via1 row to a Metal2 strap, and two rows each of Via2, Via3 and Via4 lift the collector and the emitter to Metal5 under a TopVia1 row. A TopMetal1 bar 1.9 um tall runs along each collector and each emitter, and the 4 um TopMetal2 trunks of outp, outn, t1, t2 and the tail run vertically across the bars, with two TopVia2 where a bar meets the trunk of its net. The plates of Metal3 to Metal5 are kept under the TopVia1 rows, 2.45 um apart, to hold the collector to emitter coupling down. The base of each quad device reaches a Metal2 track beside the ends of its pins, the upper quad's on the outer side and the lower quad's on the inner side, at 0.425 um from the collector strap in both cases. Two Metal3 lines across the full width above the lower quad join lop and lon, and a Metal4 line across the full width joins each data base to the cell's edges.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - outp, outn
     - TopMetal2
     - 4 um trunk ends at the top edge, left and right
   * - t1
     - TopMetal2
     - a 16 um bar along the top edge that joins both t1 trunks, for the even-mode inductor
   * - t2
     - TopMetal2
     - the left end of the two 4 um t2 trunks at the bottom edge, for the even-mode inductor
   * - tail
     - TopMetal2
     - the 4 um trunk end on the axis at the bottom edge
   * - lop, lon
     - Metal2
     - base track ends at the top edge, left and right
   * - ap, an
     - Metal4
     - line ends at the left edge (ap) and the right edge (an)
   * - vss
     - Metal1
     - the substrate ring of xq1_1

The tail trunk runs from the bottom edge to 2 um below the t1 bar, so that it runs beside the t1 trunks as far as beside the t2 trunks.

Sign-off figures
----------------

The figures come from ``make test`` on 2026-12-20 (the sign-off run), which passed lock, drc, lvs, pex and faults. The first layout, one device per transistor with Metal3 trunks, gave 996.11 um² and 103.84 fF in its sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 4797.96 um²
   * - wiring capacitance
     - 524.42 fF
   * - worst current-density margin
     - +8.2 percent, the collector contact bars of each data device
   * - DRC, LVS, extraction
     - clean, 22 devices and 10 ports matched

The extracted netlist of the sign-off run gives the coupling of each net to both halves of every differential pair (``kemiq coupling``, printed by ``make test``). The pairs that the mirror maps onto each other agree within 1 percent: t1 and t2 to outp and outn, outp and outn to t1 and t2, lop and lon to t1 and t2, and vss to each pair. The pairs that stay apart are listed below with their figures. The four ap and an rows follow from the circuit, since ap drives the device whose collector is t1 and an the one whose collector is t2. The LO rows follow from lop and lon crossing the cell at two heights, 0.7 um apart.

.. list-table::
   :header-rows: 1

   * - Net
     - Pair
     - To the p half
     - To the n half
     - Mismatch
   * - outp
     - lop, lon
     - 2.374 fF
     - 3.183 fF
     - 25.4 %
   * - outn
     - lop, lon
     - 2.246 fF
     - 3.311 fF
     - 32.2 %
   * - lop
     - outp, outn
     - 2.374 fF
     - 2.246 fF
     - 5.4 %
   * - lon
     - outp, outn
     - 3.183 fF
     - 3.311 fF
     - 3.9 %
   * - tail
     - t1, t2
     - 38.24 fF
     - 42.08 fF
     - 9.1 %
   * - tail
     - lop, lon
     - 1.163 fF
     - 0.260 fF
     - 77.7 %
   * - ap
     - t1, t2
     - 2.900 fF
     - 0.087 fF
     - 97.0 %
   * - an
     - t1, t2
     - none
     - 2.907 fF
     - 100 %

Switching
---------

``benches/study/gilbert_tran.sh`` runs the extracted cell for 1.2 ns at the typical corner with a 15 mA ideal tail, the LO at 0.15 V peak per base around 3.0 V, the data pair at 2.3 V plus and minus 0.3 V, and 50 ohm from each output to 3.3 V, and takes the fundamental over the last twenty carrier periods. Its run of 2026-12-20 on the sign-off run's layout printed 0.395 V of differential amplitude and 14.96 mA from the supply. With an ideal 140 pH inductor beside each 50 ohm resistor, which resonates the output node near the carrier, the amplitude is 0.993 V, against 0.955 V for ideal square-wave switching into 50 ohm. The output node therefore holds about 310 fF, which the tuned load of the mixer block must resonate, against about 120 fF in the sizing run's tuned load. The first layout gave 0.812 V in the setup without the inductor.
