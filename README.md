# Frivet

Frivet turns a flat transistor netlist of a sky130A output buffer into a
checked IBIS model. It runs one ngspice deck per corner (tt, ss and ff for the
typ, min and max columns) and extracts clamp-subtracted I-V tables, V-t tables
into two fixtures, [Ramp] and a fitted C_comp. It writes an IBIS 5.1 file,
parses it back, and plays the parsed model back in ngspice against fresh
transistor runs into loads that the extraction never saw. The method is
described in `doc/method.rst`.

## 1. Set-up and operation

Two commands do everything on a fresh clone. Each first builds a virtual
environment in `.venv` with the project and its Python packages from PyPI.
The first then builds the model of the default case, the test buffer drv18,
and the second runs every test.

    make model
    make check

The project needs these tools, which `make` does not install.

| Tool | Use |
|---|---|
| Python 3.11 (`python3.11`) | Frivet itself |
| ngspice 45 | every simulation, in batch mode |
| sky130A under `$PDK_ROOT` | device models, loaded from `libs.tech/combined/sky130.lib.spice` |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |

Every package was served by PyPI, so nothing stands in for a missing one.

## 2. The model

`make model` runs `frivet model tests/cases/drv18.spice` and writes the
model to `build/models/drv18/`. No pin setup is given. The netlist pass first
finds the rails, the pad and the inputs from the netlist graph and confirms
the drive-high, drive-low and 3-state vectors in one ngspice run at tt. The
folder then holds the files listed below.

| File | Contents |
|---|---|
| `drv18.ibs` | IBIS 5.1 file with typ, min and max columns |
| `drv18.playback.spice` | the parsed I-V tables and C_comp as ngspice B-source subcircuits |
| `drv18.pinmap.json` | the pin map the model was built from, as the netlist pass found it |
| `report.md`, `plots/` | corner runs, C_comp, table sizes and errors, I-V and V-t plots, Ku and Kd, the netlist pass's truth table |
| `runs/pins/`, `runs/CORNER/` | the netlist pass's deck, log and pad currents, and each corner's decks, log and raw results |

The netlist pass alone is run by `frivet pins`, which prints the pin map and
the truth table of pad states behind it. An input that reaches devices but
changes no pad state (a drive-strength input, say) stops the pass with its
port named, and its level is then given with `--hold PORT=LEVEL`, to `frivet
pins` and `frivet model` alike. A held level is recorded in the pin map and in
the IBIS file's [Notes]. `frivet model --pinmap FILE` builds from a given pin
map instead.

    .venv/bin/frivet pins tests/cases/drv33.spice

The model is compared with the transistors at one corner by `frivet
compare`, which signoff runs at every corner. Without `--tran` it compares
settled levels, and with it the crossing times of both input edges into every
load, the model's replay of its own fixtures, and the difference between
Frivet's own transient solver and the ngspice playback of the same model. Each prints its figures as
`name = value` and leaves a report, tables and plots in its run folder
(`build/compare/CORNER/` and `build/compare/CORNER/tran/` when run by hand).

    .venv/bin/frivet compare build/models/drv18 --corner tt --netlist tests/cases/drv18.spice
    .venv/bin/frivet compare build/models/drv18 --tran --corner tt --netlist tests/cases/drv18.spice

Two scripts in `bench/` make the tables of the documents and are not tests.
`bench/buffers.py` prints the drive, sizing and gate edges of the test
buffers (Test buffers), and `bench/solver.py MODEL_DIR` times the own solver
against the ngspice playback on two cores (Frivet method, section 8.4).

## 3. Sign-off

Sign-off is run whole from the project's root after `make model`, with the
virtual environment on the path. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
on `signoff/pending`, the list of everything not yet built or met.

    make signoff

`.ci/run` performs all of the above on a fresh clone and prints
`signoff/pending`.
