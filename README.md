# KEMIQ

KEMIQ sizes and generates the blocks of a 24.125 GHz burst-mode QPSK transmitter on the IHP SG13G2 process. An equation engine turns the specification into element values, and a typed Rust generator turns those values into a SPICE netlist, a GDS layout and, later, a LEF abstract for each block. The kit's own KLayout PCells draw the devices, and the generator places them and draws every wire, via, substrate tie and pin. The design flow follows "Design of an E-band QPSK Modulator Employing a Novel Power Combining Strategy" (Chalmers University of Technology, 2016), chapters 2 and 3.

The first cell is `kemiq_gilbert`, one Gilbert cell of the mixer block: the LO quad and the data sign pair for a 15 mA tail. A quad transistor carries half the tail as DC and a data transistor all of it, so each quad transistor is two npn13G2 with ten emitters in parallel and each data transistor three, and the devices' own contacts carry their current within the current-density rule (`doc/design_review.rst`, P1 and W6). The layout is mirrored about its vertical axis, outp on the left and outn on the right, and both quad pairs reach each output port over equal wire (`doc/gilbert.rst`). Every via stack, strap, trunk and substrate tie is drawn by the generator's routing module and sized from the DC of its branch. The spiral cells `kemiq_spiral_default` and `kemiq_spiral_two_turn` hold the kit's inductor2 PCell, and `kemiq_spiral_center_tap` its centre-tapped inductor3, over a patterned Metal1 ground shield tied to vss. The mixer block, `kemiq_mixer_core` and `kemiq_mixer`, exists as schematics: two Gilbert cells, the cell-select pair, the tail and its reference with power-down, a tuned load of the kit's centre-tapped inductor3 across outp and outn with vcc at its tap and an inductor2 across outp and outn in parallel, sized on the output wiring of the extracted `kemiq_gilbert`, and the even-mode inductors as the kit's inductor2, every spiral scaled by the deck's parameter lscale, which the rows tank_lscale and pout_lscale set 7 percent low and high (`doc/mixer.rst`). Its supply, wake, states and leak benches run on the schematic until its layout is drawn.

The quadrature hybrid is laid out and signed off whole: `kemiq_hybrid_core` holds the four cap_cmim, the 50 ohm termination and the node wires, and `kemiq_hybrid` adds its four inductor2 spirals turned about the core. Its extracted netlist is assembled from the core's extraction and the spirals, and the balance bench runs on it at every corner (`doc/hybrid.rst`).

## Commands

| Command | What it does |
|---|---|
| `make` | builds every view of every cell from source into `build/`, sizes the elements with `kemiq size` and runs `signoff run signoff/kemiq.toml` |
| `make test` | runs the Rust tests and the project's own checks, builds every view, sizes the elements and runs the same sign-off |
| `kemiq mixer-bias [--devices DIR] [--limits FILE] [--currents FILE] [--out DIR]` | writes `kemiq_mixer_bias`, the bias devices of the mixer core in one row over a routing channel, and its schematic, every stub, via and track sized for the largest DC of its pin in `data/bias_currents.txt` (`doc/mixer_bias.rst`); `make views` builds it |
| `kemiq hybrid [--devices DIR] [--wiring FILE] [--pending FILE] [--out DIR]` | writes the quadrature hybrid's schematics and layouts, its capacitors sized on the node wiring in FILE (`data/hybrid_wiring.txt`), and fails when two of its spirals couple by 1 percent or more of the smaller one's inductance unless a row own:mutual:kemiq_hybrid of the pending list holds it |
| `kemiq hybrid-assemble NETLIST FILE` | writes the hybrid block's netlist for sign-off from the extracted core and its spirals |
| `make hybrid-wiring` | extracts the hybrid core again and fails when any node's wiring differs by 1 fF or more from `data/hybrid_wiring.txt`, which `make hybrid-wiring-data` writes |
| `kemiq core-wiring [NETLIST] [--wiring NETLIST]` | prints the wiring capacitance of outp and outn, of each cell's t1 and t2 and of the two cell tails in the extracted kemiq_mixer_core (`build/extracted/kemiq_mixer_core.spice` unless given) side by side, each beside the share of the Gilbert cells from the extracted kemiq_gilbert (`--wiring`, `build/extracted/kemiq_gilbert.spice` unless given) and the rest, the core's own wiring |
| `kemiq mixer [--wiring NETLIST] [--devices DIR] [--limits FILE] [--bias-currents FILE] [--out DIR]` | writes the mixer block's netlists with the tuned load sized on the output wiring of the extracted kemiq_gilbert in NETLIST (`build/extracted/kemiq_gilbert.spice` unless given), the netlist with each spiral's plate capacitance for the studies, the tuned load for `make wires` and the tank by hand, and the layout of `kemiq_mixer_core` with its tail cell and its bias cell drawn for the currents of `data/bias_currents.txt` (`doc/mixer.rst`, Core layout), into DIR (`build` unless given) |

`make` builds the views in two steps. `kemiq build` writes `kemiq_gilbert`, `kemiq_mixer_tail` and the spiral cells, and once `signoff extract` has extracted `kemiq_gilbert` into `build/extracted/kemiq_gilbert.spice`, `kemiq mixer` writes the mixer block's netlists from it and draws `kemiq_mixer_core`. `kemiq mixer-bias` writes the bias cell on its own for its sign-off. `data/bias_currents.txt` comes from the schematic (`make bias-currents`), so a change of the bias network needs that target and then `make views` again.

`.ci/run` installs what CI needs and calls `make test`. It sets `UNIT_TARGET_DIR` to a folder under `$TMPDIR`, so that the unit tests' debug build (about 2 GB) lies outside the project: signoff's faults check copies the project with its built files once for each fault, and a CI run on record ran out of disk in those copies. `make currents`, which `make test` runs, holds every built cell to the project's current-density rule (`doc/current_density.rst`), the channel of kemiq_mixer_bias at the currents of `data/bias_currents.txt`, and the wires that kemiq_mixer_core draws itself at the largest DC of each. The spiral cells carry no DC in any built block and report their capacity. `make wires`, also run by `make test`, computes the partial self-inductance of the TopMetal2 paths of kemiq_gilbert from the drawn geometry, because Magic extracts no inductance. The paths of two device groups to the same kind of port must differ by less than 2 % of the tuned load, half the drawn inductance from outp to outn, which `kemiq mixer` writes to `build/tuned_load.txt`. A miss held by a row `own:wire_inductance:kemiq_gilbert` of `signoff/pending` is printed and passes. The same target runs the check on kemiq_mixer_core, whose paths run on from each Gilbert cell's ports to the spiral terminals, and also holds each whole path to 5 % of the tuned load. It writes every path's inductance to `build/wire_inductance.txt`, and a miss passes only under a row `own:wire_inductance:kemiq_mixer_core` (`doc/mixer.rst`, Wire inductance of the core). `make resistance`, also run by `make test`, prints the estimated resistance of the wires from each npn13G2 pin of kemiq_gilbert to its port and judges nothing. `make coupling`, also run by `make test` after sign-off, prints the coupling of each net of kemiq_gilbert to both halves of every differential pair in the extracted netlist. `make test` then prints `kemiq core-wiring` on the extracted core and fails only where a net has no capacitor or the netlist cannot be read. `make extracted-cells`, also run by `make test`, runs the states bench on kemiq_mixer with the extracted kemiq_gilbert in both cells and the spirals' plates at every corner, with every spiral inductance 7 % low, nominal and 7 % high. It fails when the tank or the output power misses its row, the output power at slow_hot keeps less than 1.5 dB of margin, or the tank at the typical corner lies more than 3 % from the tank by hand that `kemiq mixer` writes to `build/tank_hand.txt`, unless a row `own:study:FIGURE` of `signoff/pending` holds the miss (`doc/mixer.rst`, On the extracted Gilbert cells). `make extracted-core`, which `make test` does not run, runs that study and then `benches/extracted_core.sh`, the same bench with the extracted kemiq_mixer_core in the block at lscale 1, and prints its tank and output power beside the study's. It judges nothing, but a run that fails or prints no figure fails it (`doc/mixer.rst`, Extraction of the core).

## Tools

| Tool | Use |
|---|---|
| Rust 1.95 with Cargo | the generator and the `kemiq` command |
| KLayout with the kit's PCell library | device cells (`layout/devices.py`), the ground-shield check and the spiral tests |
| `signoff` | the project's sign-off: lock, DRC, LVS, extraction and the specification table |
| Magic, Netgen, ngspice | run by `signoff` |

Set `PDK_ROOT` to the folder that holds `ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2` and points `KLAYOUT_PATH` at the kit's `libs.tech/klayout`, without which the PCells do not load.

GDS is read and written with the gds21 crate, version 0.2.0, the newest release on crates.io that is not a pre-release. The `kemiq` command parses its arguments with clap, version 4.6, so `kemiq --help` and `kemiq SUBCOMMAND --help` list every command and flag with its default. The equation engine solves its least-squares problem and inverts its complex matrices with the nalgebra crate, version 0.35.

## Sizing

`kemiq size` prints every element value with its unit: the output capacitance of npn13G2 at the quad device's bias and of a quad transistor of several such devices, and the emitter count from an fT sweep (both from ngspice runs of the kit's model), the tuned collector load for one conducting and three idle quad transistors on each output, the even-mode inductor of each quad tail, the quadrature hybrid, the output combiner for a given differential design load, and the spirals of the tuned load, the even-mode inductor and the hybrid. `kemiq size` puts no wiring on the output node unless `--node-capacitance` gives it, while `kemiq mixer` sizes the mixer block's tuned load with the output wiring of the extracted `kemiq_gilbert`. Running `kemiq` alone lists its options. The methods and the sized values are in `doc/equations.rst` and `doc/spiral_model.rst`. No field solver is available on this machine, so the spirals rest on closed-form expressions.

## Sign-off

`signoff run signoff/kemiq.toml` judges the built views against the specification in `signoff/kemiq.limits.toml`, which is a locked copy and is never edited here. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is held by a row of `signoff/pending`, the list of figures not met and parts not built yet, which CI prints.

Every laid-out cell is extracted with `parasitics = "rc"`. kemiq_gilbert extracts with resistance, but Magic gives none to the wires that end on an npn13G2, so `make resistance`, which `make test` runs, estimates the resistance of each device pin's path to its port from the drawn via arrays and straps with the kit's sheet and via resistances (`doc/gilbert.rst`, Wire resistance). The spiral cells carry the setting too, but each signs off its own netlist, whose spiral resistance is the model's, so `signoff` extracts them with Magic for capacitance only.

## Layout

| Path | Contents |
|---|---|
| `crates/kemiq-eq` | equation engine: output capacitance, emitter count, tuned load, hybrid, combiner |
| `crates/kemiq-spiral` | spiral model of the kit's inductor2 and inductor3, its ngspice subcircuits, sizing and the mutual-inductance estimate of placed spirals |
| `crates/kemiq-layout` | drawing toolkit: geometry, layers, the cell builder, the kit's device views and primitives, the routing module that sizes every wire from its current (`route.rs`), the kit's current-density rules with their derating (`rules.rs`), the branches and sections that a check cuts (`branch.rs`), the flattened reader of a written GDS (`flat.rs`), the thermal resistance of npn13G2 from the model card (`thermal.rs`), the bias devices wrapped with each pin on a Metal2 stub at the cell's bottom edge (`terminal.rs`, `wrap.rs`, `doc/wrap.rst`), the routing channel with a Metal3 track per net under a row of wrapped devices (`channel.rs`), and rows of devices and trunks fed at equal distance with the bars that join them (`rows.rs`, `trunk.rs`), which the Gilbert cell draws with |
| `crates/kemiq-check` | the project's own checks on drawn and extracted views: current density and capacity (`current.rs`), wire inductance (`wires.rs`), wire resistance (`resistance.rs`, `resistivity.rs`), coupling (`coupling.rs`) and the wiring of the extracted mixer core against its Gilbert cells (`core_wiring.rs`) |
| `crates/kemiq-gen` | the blocks and their sizing: kemiq_gilbert, the spiral cells, the mixer block and the quadrature hybrid |
| `crates/kemiq-measure` | measurements read from ngspice `wrdata` files: the mixer's wake time, and its output power, gain, VCE window, EVM and carrier leakage over its four held states |
| `crates/kemiq` | the `kemiq` command (`kemiq devices`, `kemiq build`, `kemiq mixer`, `kemiq mixer-bias`, `kemiq hybrid`, `kemiq hybrid-wiring`, `kemiq hybrid-wiring-check`, `kemiq hybrid-assemble`, `kemiq size`, `kemiq currents`, `kemiq wires`, `kemiq resistance`, `kemiq coupling`, `kemiq core-wiring`, `kemiq measure wake`, `kemiq measure states`) |
| `layout/` | KLayout Python that draws the device cells (`layout/devices.py`) and checks the ground shield under every spiral (`layout/shield_check.py`) |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `data/` | the kit's current-density limits and its sheet and via resistances, each with the script that extracts it from the process specification, the hybrid core's node wiring, written by `make hybrid-wiring-data`, and the DC of every device pin of the mixer core, written by `make bias-currents` (`data/bias_currents.py`) |
| `benches/` | ngspice decks that `signoff` runs: on the mixer block `supply.sp` and the short forms `wake.sp`, `states.sp` and `leak.sp` (`doc/mixer.rst`, Short forms), on the hybrid `balance.sp` (`doc/hybrid.rst`) |
| `benches/study/` | studies run outside CI: the extracted kemiq_gilbert in a short .tran, the full forms of the wake, states and leak benches with `short_forms.sh` and `compare_forms.py`, which hold the short forms that sign-off runs to them, and `run_times.py`, the CPU seconds of every bench run of a sign-off run |
| `doc/` | design review table, equation engine, spiral model, current density, kemiq_gilbert, mixer block, mixer bias cell, quadrature hybrid, wrapped bias devices, fT sweep record |
| `tests/` | own checks and their cases, fault patches under `tests/faults` |
