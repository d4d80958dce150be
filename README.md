# athwartflash

A 17-level flash quantizer for the loop of a multibit delta-sigma modulator on IHP SG13G2
(1.2 V `sg13_lv` devices, 400 MHz), with comparator offset dynamic element matching. The
project holds the sized comparator slice, its netlister and drawing in `klayout.db`, the
sign-off testbenches and the configuration that signs the quantizer off.

## Quick start

On a fresh machine of this kind, from a clone:

| Command | What it does |
|---|---|
| `make` | builds the slice netlist and GDS and the device tables, and signs off the 17-level quantizer |
| `make test` | builds, sizes, runs the unit tests, signs off, holds the offset sigma to its hand calculation and the sizer's predictions to their agreement band; this is what CI runs |
| `make sized` | runs the equation sizer into `build/sizer` and checks that `designs/flash_slice_sized.toml` is its output |
| `make sizer-bench` | sizes the slice from built tables and prints the time |
| `make band` | holds the sizer's predictions for the signed-off slice against sign-off and ngspice runs on the extracted slice |
| `make tables` | sweeps the gm/ID (with junction capacitance), switch, mismatch, rppd and n-well tables into `build/tables` and fits the Pelgrom coefficients |
| `make tables-bench` | builds the tables afresh and prints the time |
| `make tables-report` | redraws the plots of the tables report and the unit-test cut of the tables; it needs `pip install -e ".[doc]"` for matplotlib |
| `make extracted-wells` | adds the drawn gate-node wells to the netlist that `signoff run` extracted, as `build/flash_slice_extracted_wells.spice` |

`.ci/run` installs what the flow needs into `build/venv` and calls `make test`.

## Tools you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice 45 | every bench, with `PDK=ihp-sg13g2` and the kit's `.spiceinit` beside the deck |
| KLayout 0.30 and its Python module | drawing, the kit's rppd PCell and the kit's DRC |
| Magic and Netgen | extraction and LVS, called by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | models, PCells and rule decks |

Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, with the reason and the best figure so far.

## Layout of the repository

| Folder | Contents |
|---|---|
| `athwartflash/spice.py` | the run of one ngspice deck with the kit's model lines, used by the tables and the benches |
| `athwartflash/tables` | gm/ID sweeps and lookup, the switch table, the mismatch Monte Carlo and Pelgrom fit, the rppd and n-well tables |
| `athwartflash/sizer` | the equation sizer, its predictions and their agreement band with ngspice |
| `athwartflash/compiler` | slice circuit, netlister and drawing |
| `athwartflash/benches` | bench writers and the measurements that read their waveforms |
| `designs` | the hand-sized slice `flash_slice.toml`, its floorplan `flash_slice_floorplan.toml`, the sizer's slice `flash_slice_sized.toml` (generated) and the hand-written drawing file `slice_drawing.toml` that the sizer reads |
| `benches` | ngspice decks that `signoff` runs; they are generated, so you edit the generator |
| `signoff` | `flash17.toml`, the locked specification and the list of open items |
| `tests` | unit tests, own inputs in `tests/cases`, planted faults in `tests/faults` |
| `doc` | design review, slice circuit study, CI budget and characterisation reports |

## Working on the slice

You change a size in `designs/flash_slice.toml` and rebuild with `make build`. A device whose
fingers change must be redrawn in its chain in `designs/flash_slice_floorplan.toml`. The drawing
fails with a clear message that names the chain, row or net when a chain no longer matches its
devices, a row does not fit the pitch or a net finds no path. `signoff sim signoff/flash17.toml
decision --corner tt` runs one bench on the extracted slice and prints its figures, and
`signoff sim signoff/flash17.toml threshold` runs the threshold bench's 40 mismatch samples.
After a change to a bench writer, `make benches` rewrites the committed decks.

To run a bench at a corner or slice that sign-off does not cover, such as the cold crossing,
use the runner on the extracted netlist, one folder for each run:

    python3 -m athwartflash.benches.runner threshold --dir build/runs/cold_3 \
        --process ss --resistors wcs --vdd 1.08 --temp -40 --slice 3

`--seed N` adds the kit's mismatch as sign-off's sample N does. `make offset` compares the
signed-off offset sigma with the hand calculation of `athwartflash.benches.offset`, which takes
its mismatch coefficients from the Pelgrom fit of `make tables`.

Every bench drives the slice's bias pin from an NMOS of the tail's size fed by the design file's
`tail_current_ua` (10 µA), and puts
the input common mode at 0.80 V with the ladders from 0.60 V to 1.00 V.

The kick bench puts sixteen schematic slices on both ladders, drives a full-scale input that
alternates every cycle with r toggling, and prints the worst tap error before each rising edge
against the taps with the clock stopped:

    python3 -m athwartflash.benches.kick run --netlist build/flash_slice.spice \
        --dir build/runs/kick_tt --process tt --resistors typ --vdd 1.2 --temp 27

The study driver reruns any attempt of the slice circuit study on the decision, threshold,
kick, power, probe and static benches, and `chosen` is the slice as the design file holds it:

    python3 -m athwartflash.benches.study chosen --dir build/study --seeds 1-8

The power bench runs sixteen slices and both ladders with r from a fixed-seed pseudorandom
sequence or toggling every cycle, the probe bench writes the preamplifier's nodes in the decision
bench and reads its gain at the equalizer's release and the recovery of the pairs' common sources,
and the static bench gives one slice's supply current with the clock stopped. `--netlist` runs
`chosen` on another netlist, such as the extracted slice with its wells:

    python3 -m athwartflash.benches.study chosen --benches threshold --threshold-slices 1,8 \
        --netlist build/flash_slice_extracted_wells.spice --dir build/study/extracted

## Device tables

`athwartflash.tables.lookup` reads the gm/ID tables of `build/tables`, and a point outside them is
refused, never extrapolated:

    from athwartflash.tables.lookup import load
    nmos = load("build/tables", "sg13_lv_nmos")
    nmos.look("id_w", corner="tt", temp=27, l=0.3, vds=0.6, gm_id=15)

The report on the tables, the fit and its cross-checks is `doc/tables.rst`.

## Equation sizer

`python3 -m athwartflash.sizer` sizes the slice from the specification, the tables and
`designs/slice_drawing.toml`, prints its predictions and writes `designs/flash_slice_sized.toml`.
A specification that it cannot meet ends with an error that names the row, and nothing is written.
`--design designs/flash_slice.toml` predicts the figures of an existing design file instead. The
equations, the design figures, the attempts with the sizer's slice and the agreement band are described
in Equation sizer.
