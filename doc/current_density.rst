Current density
===============

Every strap, trunk, contact and via array of a cell must carry the largest DC current of its branch within the kit's limits, derated from their rated 105 °C to the die's 125 °C plus the self-heating of the device below. ``kemiq currents GDS`` builds the branch description of kemiq_gilbert from the same placement that ``kemiq build`` draws, reads the written GDS back with the kit's PCell views flattened into it, and measures every section of every branch. It prints one line per section with the drawn and needed width or cut count and the margin, then the worst section, and exits with an error naming each section that falls short. Nothing in ``signoff`` checks current density, so this check is the project's own.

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

A section over a device is derated at 125 °C plus the device's self-heating, Rth IC VCE. Rth comes from the VBIC model card of npn13G2 in the kit's ngspice models, where the subcircuit sets rth = selft 3.26e3 (4/Nx)^0.9 K/W with selft = 1. The check reads that expression from the kit at run time and evaluates it with the subcircuit's own parameters, which gives 1429 K/W for Nx = 10. The collector current is the 18.75 mA of the collector and emitter branches below, and VCE is taken from the node table of the architecture at 3.3 V (1.2 V for a quad device, 0.7 V for a data device). Rth describes the rise of the junction, and the check applies it to the metal above the device, which lies farther from the heat source.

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
     - 13.1 mW
     - 143.8 °C
     - 0.3195
     - 0.639 mA/um
     - 0.128 mA
   * - over a quad device
     - 22.5 mW
     - 157.2 °C
     - 0.2259
     - 0.452 mA/um
     - 0.090 mA

Branches
--------

In a held state the conducting data device carries the whole tail as DC, and a quad device carries all of it whenever the LO stops while the block is enabled. Every collector and emitter branch of the six devices is therefore sized for the tail current times a tail factor, 1.25 by default, which stands for the largest tail over the corners and the supply range until the mixer block's supply bench prints it. With the 15 mA tail this is 18.75 mA. The base branches carry that current over a current gain of 100, 0.1875 mA. The least gain that the kit's model gives at 18.75 mA and VCE = 1.2 V with Nx = 10 is 150 (hbt_wcs at 125 °C, with self-heating, in an ngspice .dc run of 2026-12-20), and the process specification's least gain is 300 (section 3.1, at VBE = 0.7 V).

Each branch runs from the device to the port of its net and is described by ``GilbertCell::branches`` from the placement that ``GilbertCell::layout`` uses. The strap, the emitter bar and the trunk are each held to the whole branch current, although the current of a strap divides between the two sides of its trunk.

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
     - the PCell's C or B bar along its length, which the current crosses from the contact bars to the strap's Via1
     - the device
   * - strap Via1
     - Via1
     - the generator's Via1 on the strap
     - the device
   * - strap
     - Metal2
     - across the strap beside the trunk, on its longer side
     - the device
   * - emitter Via1
     - Via1
     - the PCell's Via1 under its Metal2 E bar
     - the device
   * - emitter bar
     - Metal2
     - across the PCell's E bar beside the trunk, on its longer side
     - the device
   * - trunk Via2
     - Via2
     - the Via2 where the strap or E bar meets the trunk
     - the device
   * - trunk
     - Metal3
     - across the trunk beside the Via2 array, on the side of the port
     - the hottest device that the trunk crosses on its way to the port

A metal section's drawn width is the length of merged metal of its layer along a cut line across the conductor. Where that width lies in the narrow-line range of Metal1 to Metal5, the line is rated as a whole, and below that range it is rated by width. A cut section counts the cuts whose centres lie in its region, and needs ceil(I/(I_cut derating)) of them. Section 2.15 rates a square contact only, while the npn13G2 PCell draws its contacts as bars 0.16 um wide (ContBar, SG13G2 Layout Rules, section 5.15). A bar is therefore counted as the number of 0.16 um squares at the 0.36 um pitch of a contact array (Cnt.a and Cnt.b1, section 5.14) that fit along it, which is five for the 1.65 um collector bar and four for the 1.52 um base bar. A section whose cut line finds no metal or whose region finds no cut fails, and an empty branch list is refused.

Not covered
-----------

The check covers DC only. AC currents, the RMS current of the LO-driven quad and the peak currents of data edges are not checked. The emitter window and the Metal1 of each emitter finger are not described, because the current there flows sideways over less than 0.3 um from the window to the PCell's Via1, which no cut line describes. The PCell's emitter Via1 array is checked instead. Current along the length of the Metal1 pin bars, the substrate tie and vss, which carry no DC, and heat from neighbouring devices are not covered. The narrow-line rule is applied to the total width on a cut line, also where the line crosses several conductors. VCE at the 3.6 V end of the supply range is not used. The spiral cells have no branch description yet, so the TopVia2 of the inductor PCell (design review M3) and the tuned load are not checked, and neither is the wiring of kemiq_mixer_core, which is not built.

kemiq_gilbert today
-------------------

The figures below come from one run, ``kemiq currents build/kemiq_gilbert.gds`` on 2026-12-20, on the layout that ``kemiq build`` wrote from this tree (named "the check run" below). The run checked 96 sections in 1.8 ms, including the reading of the device views and the model card, and failed with 68 sections short. The four quad devices give the same figures, and so do the two data devices.

.. list-table::
   :header-rows: 1

   * - Branches
     - Current
     - Worst section
     - Drawn
     - Needed
     - Margin
   * - xq1.c to xq4.c (outp, outn)
     - 18.75 mA
     - strap, Metal2
     - 0.440 um
     - 41.507 um
     - -98.9 %
   * - xq1.e to xq4.e (t1, t2)
     - 18.75 mA
     - emitter bar, Metal2
     - 1.555 um
     - 41.507 um
     - -96.3 %
   * - xq1.b to xq4.b (lop, lon)
     - 0.1875 mA
     - strap, Metal2
     - 0.225 um
     - 0.415 um
     - -27.7 %
   * - xq5.c, xq6.c (t1, t2)
     - 18.75 mA
     - strap, Metal2
     - 0.440 um
     - 29.347 um
     - -98.5 %
   * - xq5.e, xq6.e (tail)
     - 18.75 mA
     - emitter bar, Metal2
     - 1.555 um
     - 29.347 um
     - -94.7 %
   * - xq5.b, xq6.b (ap, an)
     - 0.1875 mA
     - strap, Metal2
     - 0.225 um
     - 0.200 um
     - +2.2 %

.. list-table:: Collector and emitter sections of a quad device (xq1) and a data device (xq5), the check run
   :header-rows: 1

   * - Section
     - Drawn
     - Needed, quad
     - Needed, data
   * - contact bars (C)
     - 50
     - 277
     - 196
   * - pin bar (C)
     - 18.500 um
     - 83.013 um
     - 58.694 um
   * - strap Via1 (C)
     - 38
     - 208
     - 147
   * - strap (C)
     - 0.440 um
     - 41.507 um
     - 29.347 um
   * - trunk Via2 (C)
     - 3
     - 208
     - 147
   * - trunk (C)
     - 1.600 um
     - 41.507 um
     - 41.507 um, over the quad
   * - emitter Via1
     - 80
     - 208
     - 147
   * - emitter bar
     - 1.555 um
     - 41.507 um
     - 29.347 um
   * - trunk Via2 (E)
     - 9
     - 208
     - 147
   * - trunk (E)
     - 1.600 um
     - 41.507 um
     - 29.347 um

The PCell's own contact bars, pin bar and emitter Via1 fail at any routing. The table gives their needed figures at 125 °C without self-heating, computed from the drawn figures of the check run, and the largest current each carries, solved with the device's own self-heating at that current.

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

One Nx = 10 device per position therefore cannot pass at 18.75 mA, nor at the nominal 15 mA. Even with each collector bar counted as ten contacts, its length over the contact width, the bars would carry 16.2 mA at 125 °C. By the bar rule, 18.75 mA takes four Nx = 10 devices in parallel per quad position and three per data position, before any heat from neighbouring devices.
