Mixer bias cell
===============

``kemiq_mixer_bias`` holds the bias network of ``kemiq_mixer_core``: every device line of the core but the two Gilbert cells, the cell-select and tail transistors (``xqsel*``, ``xqtail_*``), ``xrtail``, the LO capacitors and base resistors (``xcc_lo*``, ``xrb_lo*``) and the even-mode capacitors (``xcev*``), which the RF layout draws. That leaves 53 devices: thick-oxide MOS, rppd, npn13G2 with Nx = 1 and Nx = 8 and cap_cmim. ``kemiq mixer-bias`` takes them from ``MixerCore::netlist()`` in netlist order, wraps each with ``kemiq_layout::wrap`` into a box whose pins come down to its bottom edge as Metal2 stubs, abuts the boxes along y = 0 and routes every net in a channel below the row (``kemiq_layout::channel``). It writes ``build/kemiq_mixer_bias.gds`` and the schematic ``build/kemiq_mixer_bias.spice``, which holds the same device lines between the cell's ports. ``make views`` builds both whenever the generator, the device cells, ``data/current_limits.txt`` or ``data/bias_currents.txt`` change.

The row is 69.195 um tall, set by the box of the 6 pF ``xcdecouple``. An rppd longer than 60 um is drawn folded (``doc/wrap.rst``), so the boxes of the keepers ``xrkeep*``, 385.5 um and 231.19 um long, are 59.175 um and 61.9 um tall. The cell's box is 604.97 um by 101.64 um, and its drawn shapes span x = 0 to 603.97 um and y = -32.45 to 68.195 um, of which the channel takes the part below y = 0.

Ports
-----

Each port is a net of the core that leaves the bias network. Its track runs to the cell's left edge, where a 2 um long piece from x = 0 to x = 2 um carries the Metal3 pin (30/2) and its label. The tracks lie in this order from the top, each pin as wide as its track.

========== ======================= ====================================================
Port       Pin y, um               Reaches
========== ======================= ====================================================
vcc        -4.225 to -0.300        supply
vss        -8.860 to -4.465        ground and every substrate tie
en         -9.300 to -9.100        enable
tail_base  -9.710 to -9.510        bases of the tail transistors
quad_bias  -12.190 to -9.950       base resistors of the quads
t1_0       -12.630 to -12.430      keeper of the first quad tail of the lo0 cell
t2_0       -13.040 to -12.840      keeper of the second quad tail of the lo0 cell
t1_90      -13.450 to -13.250      keeper of the first quad tail of the lo90 cell
t2_90      -13.860 to -13.660      keeper of the second quad tail of the lo90 cell
tail_0     -14.270 to -14.070      keeper of the lo0 cell's tail
tail_90    -14.680 to -14.480      keeper of the lo90 cell's tail
========== ======================= ====================================================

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

The project's rule is that every wire, contact and via carries the largest DC current of its branch over the corners and the supply range (3.0 to 3.6 V) within the derated limits. ``data/bias_currents.py`` runs the supply bench's circuit (``benches/supply.sp``, en high) on the schematic of kemiq_mixer with a 0 V source in series with every device pin of the core, at an operating point at tt, slow_hot and fast_cold from ``signoff/kemiq.limits.toml``, each at 3.0 V and 3.6 V. ngspice runs with one thread and seed 1. ``data/bias_currents.txt`` holds each pin's current in every run and the largest magnitude of the six runs, which is the figure that the rule asks for. Every stub, Via2 array, track and wrapped device is sized for that largest current with no further factor, at the hottest die, 125 °C, with the kit's limits derated by ``Router``. A pin missing from the table is an error.

A port's track carries the current of every terminal on it from its pin, so its current is their sum. Any point of an inner net's track carries at most the smaller of the sums on its two sides, and the largest such bound sizes the track. A stub whose Via2 would need more than one row first widens into the room beside it, 0.24 um short of its neighbours, before its track grows for the rows.

``kemiq currents --cell kemiq_mixer_bias GDS``, which ``make currents`` runs, checks each stub below the row, its Via2 array and each track at its design current. The stubs and tracks whose table current is zero, 38 of them, are counted in its first line and not judged. The straps inside a wrapped device are not in these branches. The wrapper itself refuses a device whose own contacts or Metal1 strips, which its PCell draws, cannot carry the current of the pin.

Devices shaped for their currents
---------------------------------

Two devices of the quad base divider, which carries 1.204 mA at fast_cold and 3.6 V, could not carry it as first drawn. Their shapes were changed in ``MixerCore`` and their values kept.

============== ======================================= ======================================= ==========================================
Device         Before                                  After                                   Reason
============== ======================================= ======================================= ==========================================
xmquad         ``w=20u l=0.45u ng=2``                  ``w=20u l=0.45u ng=8``                  1.20 mA in the drain strip between the two fingers, where a 0.61 um strip carries 0.33 mA
xrquad_bottom  ``w=2u l=24.035u m=1``                  ``w=2u l=48.335u m=2``                  8 head contacts needed, 5 drawn per bar
============== ======================================= ======================================= ==========================================

With eight fingers xmquad has five source strips and four drain strips. An inner strip carries the fingers on both its sides, 2/8 of the pin's current, 0.30 mA, and an end strip half of that. ``xrquad_bottom`` is sized by ``Rppd::for_ohms_carrying`` at ``QUAD_DIVIDER_CURRENT``, 1.3 mA, the table's figure rounded up. That function sizes for the bar's rating of 1.2 mA per um derated to 125 °C, 0.648 mA per um, so 1.3 mA needs 2.007 um of width and two bars. Each head then carries 0.60 mA, for which 4 of its 5 contacts are needed. ``data/bias_currents.txt`` was written again with the changed netlist. No current of 1 uA or more moved by more than 0.2 %, and the largest current of a pin by no more than 0.08 %.

Verification
------------

On a scratch copy of the project, ``make views currents`` built the cell and passed the current check. Its smallest margin is 0.0 % on the quad_leg track, which is drawn exactly as wide as its 1.204 mA needs (1.115 um). ``signoff run bias.toml --only drc,lvs,pex`` there, on a configuration with one cell ``kemiq_mixer_bias`` and the ports above, passed DRC with no violation in the kit's main and maximal decks, LVS with 53 devices and 11 ports matching, and PEX with 2942 fF of wiring capacitance. The layout holds 60 rppd bars, which LVS merges in series and in parallel into the 22 rppd lines of the schematic.
