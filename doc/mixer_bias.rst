Mixer bias cell
===============

``kemiq_mixer_bias`` holds the bias network of ``kemiq_mixer_core``: every device line of the core but the two Gilbert cells, the cell-select and tail transistors (``xqsel*``, ``xqtail_*``), ``xrtail``, the LO capacitors and base resistors (``xcc_lo*``, ``xrb_lo*``) and the even-mode capacitors (``xcev*``), which the RF layout draws. That leaves 53 devices: thick-oxide MOS, rppd, npn13G2 with Nx = 1 and Nx = 8 and cap_cmim. ``kemiq mixer-bias`` takes them from ``MixerCore::netlist()`` in netlist order, wraps each with ``kemiq_layout::wrap`` into a box whose pins come down to its bottom edge as Metal2 stubs, abuts the boxes along y = 0 and routes every net in a channel below the row (``kemiq_layout::channel``). It writes ``build/kemiq_mixer_bias.gds`` and the schematic ``build/kemiq_mixer_bias.spice``, which holds the same device lines between the cell's ports.

Ports
-----

Each port is a net of the core that leaves the bias network. Its track runs to the cell's left edge, where a 2 um long piece carries the Metal3 pin and label. The tracks lie in this order from the top.

========== ====================================================
Port       Reaches
========== ====================================================
vcc        supply
vss        ground and every substrate tie
en         enable
tail_base  bases of the tail transistors
quad_bias  base resistors of the quads
t1_0       keeper of the first quad tail of the lo0 cell
t2_0       keeper of the second quad tail of the lo0 cell
t1_90      keeper of the first quad tail of the lo90 cell
t2_90      keeper of the second quad tail of the lo90 cell
tail_0     keeper of the lo0 cell's tail
tail_90    keeper of the lo90 cell's tail
========== ====================================================

Channel
-------

Every net has one horizontal Metal3 track, the ports first in the order above and the inner nets after them by their leftmost terminal. Each terminal's stub goes on down on Metal2 to the bottom of its own net's track, and a Via2 array joins the two. A stub crosses the tracks above its own on Metal2 with no cut, so it meets no other net. Neighbouring stubs of one net that lie closer than the space rule are joined below the row. The channel refuses a pin of a device that the wrapped cell lacks, a terminal with no net, a net that reaches one terminal and no port, and any two shapes of different nets closer than the rules below.

============================================= =====================
Rule of the kit                                Value
============================================= =====================
Metal2 and Metal3 width (Mn.a)                 0.20 um
space (Mn.b)                                   0.21 um
space beside a line wider than 0.39 um (Mn.e)  0.24 um
space beside a line wider than 10 um (Mn.f)    0.60 um
area (Mn.d)                                    0.144 um²
Via2 size (V2.a), pitch                        0.19 um, 0.48 um
Metal enclosure of Via2 (V2.c, M3.c)           0.005 um
endcap enclosure of Via2 (V2.c1, M3.c1)        0.05 um
============================================= =====================

The Via2 pitch of 0.48 um keeps the 0.29 um space that V2.b1 asks in arrays of more than three rows and columns. A stub keeps its cuts 5 nm inside its sides and reaches 50 nm below the lowest cut, and a track reaches at least 50 nm past the outermost cut.

Currents
--------

``data/bias_currents.py`` runs the supply bench's circuit (``benches/supply.sp``, en high) on the schematic of kemiq_mixer with a 0 V source in series with every device pin of the core, at an operating point at tt, slow_hot and fast_cold from ``signoff/kemiq.limits.toml``, each at 3.0 V and 3.6 V. ngspice runs with one thread and seed 1. ``data/bias_currents.txt`` holds each pin's current in every run and the largest magnitude. Every stub, Via2 array, track and wrapped device is sized for 1.25 times that largest current at the hottest die, 125 °C, with the kit's limits derated by ``Router``. A pin missing from the table is an error.

A port's track carries the current of every terminal on it from its pin, so its current is their sum. Any point of an inner net's track carries at most the smaller of the sums on its two sides, and the largest such bound sizes the track. A stub whose Via2 would need more than one row first widens into the room beside it, 0.24 um short of its neighbours, before its track grows for the rows.

``kemiq currents --cell kemiq_mixer_bias GDS`` checks each stub below the row, its Via2 array and each track at its design current. The stubs and tracks whose table current is zero, 39 of them, are counted in its first line and not judged. The straps inside a wrapped device are not in these branches.

Status
------

``kemiq mixer-bias`` refuses 8 of the 53 devices, because the device's own contacts or Metal1 strips, which its PCell draws, cannot carry 1.25 times the largest current of the pin:

============== ========================= =========== ================
Device         Part                      Current     Drawn, needed
============== ========================= =========== ================
xmrail         each source strip         0.344 mA    0.610, 0.640 um
xmcore_a       drain strip               0.375 mA    0.660, 0.695 um
xmcore_b       drain strip               0.385 mA    0.660, 0.715 um
xmhelp         each drain strip          0.379 mA    0.610, 0.705 um
xmquad         each source strip         0.752 mA    0.610, 1.395 um
xrptat_drop    contacts at end a         0.943 mA    5, 6
xqmult         collector contacts        0.851 mA    5, 6
xrquad_bottom  contacts at end a         1.503 mA    5, 10
============== ========================= =========== ================

At the table's current without the factor, xrquad_bottom (1.203 mA, 8 contacts needed) and xmquad (0.601 mA, 1.115 um needed) still fall short. They carry the quad base divider's current, which reaches 1.2 mA at 3.6 V.

The layout was proved on a scratch copy of the project whose table held the currents of these devices at 0.4 times the committed values, and at 0.2 times for xmquad. ``signoff run bias.toml --only drc,lvs`` there, with one cell ``kemiq_mixer_bias`` and the ports above, passed DRC with no violation in the kit's main and maximal decks and LVS with 53 devices and 11 ports matching, and ``kemiq currents`` passed every judged section of the channel. The drawn shapes span 495.25 um by 418.075 um, of which the channel takes 29.475 um below the row. The row is as tall as the keepers ``xrkeep*``, whose 385.5 um bars the wrapped rppd draws unbent.
