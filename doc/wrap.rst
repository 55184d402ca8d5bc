Wrapped bias devices
====================

The bias row of the mixer block places its devices side by side and routes them below the row. Each device of the bias network is drawn by the kit's PCell through ``layout/devices.py`` and wrapped by ``kemiq_layout::wrap`` into a cell whose box runs from (0, 0) to (width, height), with every pin brought down to the bottom edge as a vertical Metal2 stub. The router of the row lands Via2 on the stubs below y = 0 and runs its tracks on Metal3.

Contract
--------

The contract is held by the cargo tests in ``crates/kemiq-layout/tests/wrap.rs``:

- Each stub runs from its pin down to exactly y = 0, at least 0.5 um wide, and 0.5 um or more from every other stub. Its centre and edges lie on the 5 nm grid.
- Metal2 in the wrapper is used for the stubs only. The emitter bar of npn13G2 is the PCell's own Metal2, and only the emitter stub meets it.
- Metal3 and above appear on a cap_cmim only, in its via stacks and its TopMetal2 strap, 1 um or more above the bottom edge and off the other stub.
- Every shape but the stubs lies 1 um or more inside the box. That is half of the widest space that a layer asks of a neighbour's, 2 um of TopMetal2 (TM2.b), so two boxes can be placed edge on edge in any pair.

.. list-table::
   :header-rows: 1

   * - Device
     - Terminals
     - Drawn by the wrapper
   * - sg13_hv_nmos, sg13_hv_pmos
     - d g s b
     - gates joined by a poly bar above the drain strap with a contact over each finger; the drain strap above the device and the source strap below it on Metal1; a tie below the source strap, pSD for nmos, N+ in an NWell that encloses the device for pmos
   * - npn13G2
     - c b e vss
     - the collector strap on Metal1 right of the emitter's Metal2, the base strap left of it, contacts on the PCell's substrate ring
   * - rppd
     - a b vss
     - stages of m bars of the PCell side by side in series, a strap across the first stage's low ends (a), Metal1 joins from each stage to the next, a strap across the last stage's free ends (b), a substrate tie below
   * - cap_cmim
     - plus minus
     - a TopMetal2 strap from TopVia2 on the top plate down to the plus stack at the lower right, the bottom plate's Metal5 down to the minus stack at the lower left, each stack standing on its stub

Folded rppd
-----------

An rppd longer than ``LONGEST_BAR``, 60 um, is drawn as N bars in series, N = ceil(l / 60 um), so that the 385.5 um keepers are no taller than the 6 pF cap_cmim. ``bar_lengths`` gives each bar l/N on the 5 nm grid, the first ones one grid step longer where l/N falls off the grid, so the bars sum to exactly l (385.5 um gives two bars of 55.075 um and five of 55.07 um). ``Device::requests`` asks the PCell script for one cell of each length. With m in parallel, each stage holds m bars side by side. The first stage's high ends are joined by Metal1 to the second stage's high ends, the second's low ends to the third's, and so on, each join sized for the whole current, and pin b leaves from the last stage's high ends after an odd count of stages and from its low ends after an even count. signoff's LVS merges the bars in series and in parallel before it compares them with the schematic's one line.

Every bar has its own two heads, so a folded rppd is (N - 1) 70 ohm um over w above the value of its schematic line by ``Rppd::bar``, 35 ohm for each added bar at w = 2 um. That is 0.35 % to 0.42 % for the folded bias resistors of the mixer core.

Currents
--------

Each wrap function takes the largest DC of each pin. The stub widths, the Metal1 straps and every Via1, contact and via stack array are sized by ``route::Router`` from ``data/current_limits.txt`` at the hottest die temperature. A current is refused when the PCell's own contacts or emitter Via1 fall short, when a MOS strip widened to its pitch less 0.22 um cannot carry its share, which is 1/ng of the pin's current in an end strip and 2/ng in an inner one, when an rppd bar exceeds 1.2 mA per um of width or the contacts of any head fall short of a bar's share, when npn13G2 leaves the model card's 3 mA per emitter, or when a strap or stack finds no room. The straps inside the npn13G2 ring limit its collector to about 1 mA, and a cap_cmim stack, held narrower than 5 um of TopMetal2 (TM2.bR), to 5.39 mA.

Sizes
-----

``kemiq devices`` adds the device cells of every device line of the mixer core but its Gilbert cells. The boxes below were printed by ``tests/wrap_sample.sh`` from the mixer core's netlist in the CI run of commit 9d848d1, at the typical currents of the sample row (0.25 mA in the busiest MOS drain strip, 0.08 mA per emitter, 0.5 mA per 2 um rppd bar up to 3 mA, 0.1 mA in a 0.5 um bar). The rppd bars stand upright, so an rppd box is as tall as its bar and a few um more.

.. list-table::
   :header-rows: 1

   * - Device cell
     - Box, um
   * - nmosHV w = 1, 2, 10 um (ng 1), w = 20 um (ng 8), w = 40 um (ng 4)
     - 5.70 x 6.17, 5.70 x 7.17, 5.70 x 15.17, 9.48 x 9.84, 6.16 x 16.13
   * - pmosHV w = 20 um (ng 2), w = 50 um (ng 5), w = 200 um (ng 20)
     - 6.30 x 15.47, 7.94 x 16.43, 20.14 x 23.20
   * - npn13G2 Nx = 1, 8, 10
     - 8.70 x 9.11, 21.65 x 9.11, 25.35 x 9.11
   * - rppd w = 2 um, m = 1, up to 60 um
     - 5.65 wide, l + 5.12 high (6.78 at l = 1.66 um, 62.72 at l = 57.595 um)
   * - rppd w = 2 um, l = 48.335 um, m = 2
     - 9.03 x 54.98
   * - rppd w = 2 um, l = 76.885, 154.04, 231.19, 385.5 um, folded into 2, 3, 4, 7 bars
     - 8.60 x 43.56, 11.60 x 56.47, 14.60 x 62.92, 23.60 x 60.20
   * - rppd w = 0.5 um, l = 194.345 um, folded into 4 bars
     - 8.60 x 52.69
   * - cap_cmim side 11.485, 14.065, 25.685, 36.32, 62.91 um
     - 14.69 x 17.66, 17.27 x 20.20, 28.89 x 31.68, 39.52 x 42.12, 66.11 x 69.19

Verification
------------

``tests/wrap_sample.sh``, which ``make test`` runs, wraps every distinct bias device of ``build/kemiq_mixer_core.spice`` and places the boxes in one row without gaps. The row begins with a de Bruijn sequence of the five kinds (nmos, pmos, npn13G2, rppd, cap_cmim), so that each ordered pair of kinds stands side by side at least once, and ends with the remaining devices. It writes the row twice, kemiq_wrap_sample at the typical currents above and kemiq_wrap_highest near the most that each device takes. Both go through ``signoff run --only drc,lvs`` on a configuration that the script writes, where each stub is labelled with its own net and every substrate pin with vss. signoff's drc runs the kit's main and extra rule decks. In the CI run of commit 9d848d1 both rows, of 39 devices each, passed signoff's drc and lvs.
