# halo-rail

halo-rail tests one modelling claim on IHP SG13G2: the supply current of a timed path, and so its ground bounce through a package inductance, can be predicted by adding per-cell supply current waveforms (Ipower) that were characterised once in ngspice. The cells are characterised from the kit's own netlists and models into Liberty files that OpenSTA and Yosys read. Every number comes from our own ngspice runs. The method follows section 2.2 of "Simulation Methodology to Estimate Digital Substrate Noise Generation and Coupling to the Analog Section of Mixed Signal and RF Circuits".

Today the library holds the eight cells of the plan at the tt, ss and ff corners: sg13g2_nand3_1, sg13g2_a21oi_2, sg13g2_xor2_1, sg13g2_mux2_1, sg13g2_nor4_2 and sg13g2_buf_8, with sg13g2_inv_1 and sg13g2_nand2_1 for mapping. What is not built yet is listed in `signoff/pending`, which CI prints.

## Commands

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | makes a virtual environment in `.venv`, characterises the cells at tt, ss and ff and writes `build/lib/CORNER/halo_rail_CORNER.lib` (and one file per cell beside it) the PWL library of Ipower waveforms in `build/pwl/CORNER/` the element between the rails of each cell and input vector, fitted from AC runs, in `build/rail/CORNER/`, and the exponent of the supply term of each edge, from runs at 0.94·VDD, in `build/supply/CORNER/`, then maps the design in `designs/` with Yosys, times its ten worst paths in OpenSTA (`build/map/`, `build/time/CORNER/paths.json`) and reruns each path in ngspice at ideal supplies (`build/rerun/CORNER/ideal.json`) and, at tt, behind a 2 nH package inductance on each supply pin (`build/rerun/tt/package.json`), with the reference network of the cell-level checks behind the package (`build/rerun/tt/reference.json`) |
| `make test` | runs pytest, builds the library and the path study, runs the tests in `tests/built` on them and runs `signoff run signoff/halo-rail.toml` once, whole |

The characterise step prints, for each cell and corner, the ngspice transient iterations that its runs took, which is the count that the characterisation budget is held on. `make study` maps, times and reruns the design again on the libraries in `build/lib` (designs/csp.v unless DESIGN, TOP and SDC name another, as below); it always times the netlist mapped with the tt library, so tt must be among the corners. The rerun step prints, for each corner, OpenSTA's and ngspice's delay of every path on both edges, the median and worst error of the report_dcalc stage delays and of the report_power path energy, the paths that qualify for the bounce bound, and the ngspice transient iterations of its runs. Where the package variant runs, it also prints the peak and RMS ground bounce and supply droop of every path and edge at 2 nH, with the peak and RMS VSS current of the ideal run. The package variant runs at tt unless CORNERS is given, in which case it runs at those corners (`make study CORNERS="ss ff"`), and `PACKAGE_CORNERS` can name others. `make pwl` rewrites the PWL library from the kept waveforms without ngspice. `python -m halo_rail.macro` runs each cell's macro deck (its library waveform with the rail element and the supply term) against its transistor deck behind the reference network and prints the bounce of both, as tests/built/test_element.py does. `python -m halo_rail.bench_unseen --every-cell` runs the unseen-point bench at the midpoint of every grid cell in place of its walk, as a review of the interpolation that CI does not run (about 2.5 minutes a corner on 8 cores). `make CORNERS=tt` builds one corner, `CHARACTERISE="CELL ..."` runs ngspice for some cells only and rewrites the library from the measurements of the others, and `JOBS=N` sets the number of ngspice workers (default: the core count).

## A design of your own

`make study` takes a combinational design, its top module and its SDC, and writes over the study of the project's own design in `build/map`, `build/time` and `build/rerun`. The library must be built first (`make lib`). For example, the eight-bit comparator that the tests use:

```
make lib
make study DESIGN=tests/cases/cmp8.v TOP=cmp8 SDC=tests/cases/cmp8.sdc CORNERS=tt
```

The design may hold modules of its own, which Yosys flattens, and cells of the library instantiated by name. The SDC must give one clock, input delays and output delays, because the study times paths from input ports to output ports, and it may hold pins at a level with `set_case_analysis`. With fewer than ten outputs the time step takes the next worst paths through other pins once every output has its worst, and with fewer than ten distinct paths it takes all of them and says how many. A path whose cell has a side input on a net of the same path is left out with the pin named, because case analysis can't hold it. A design that cannot be studied (no constrained path, a cell that the library lacks, a register, an SDC that OpenSTA can't read) stops the step with one line that names the design and what to change. Signoff holds the path delay bound on the project's own design only, so for a user's design the rerun step prints the paths whose delay misses 10 % of ngspice. `make test` studies the project's own design again before sign-off.

## Tools

The machine must provide ngspice, OpenSTA (`sta`), Yosys, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command `signoff`. The Python packages (numpy, Jinja2 and liberty-parser) come from PyPI into `.venv`. Every package that the plan names is served there, so none is replaced. SciPy and matplotlib are not installed yet, because no step imports them.

`signoff` is the project's sign-off. It reads the Liberty files with OpenSTA and Yosys, simulates the cells again and compares the tables, and runs our own benches over the corners: the unseen-point bench (internal energy of the Liberty tables and Ipower of the PWL library against direct ngspice runs) the path delay bench (OpenSTA's delay of the ten worst paths against ngspice runs of their rewritten decks) and the package-network bench (the ground bounce of a triangular current through the package network that the path decks use, against L·dI/dt). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

## Layout

| path | holds |
|---|---|
| `halo_rail/` | one module per step (`python -m halo_rail.STEP --help`) |
| `decks/` | SPICE deck templates |
| `designs/` | the small design of the path study and its SDC |
| `yosys/` | Yosys script templates of the map step |
| `tcl/` | OpenSTA scripts of the time step |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with our own inputs in `tests/cases/`, files taken from the kit in `tests/fixtures/`, planted faults in `tests/faults/` and the tests of the built library in `tests/built/` |
| `doc/` | method, results and design review notes |
