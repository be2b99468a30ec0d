# Frivet

Frivet turns a flat transistor netlist of a sky130A output buffer into a
checked IBIS model. It reads one `.subckt` of a 3-state buffer built of
sky130_fd_pr transistors, junction diodes and resistors, and refuses any other
device, a hierarchical netlist and a buffer without a 3-state output. A
pseudo-differential pair is modelled as two legs with a Series model between
its pads, and its crossing times are not yet compared.
Frivet runs two ngspice processes per corner (tt, ss and ff for the typ, min
and max columns), one for the I-V sweeps, admittance and charge check and one
for the V-t runs, and extracts clamp-subtracted I-V tables, V-t tables into two
fixtures, [Ramp] and a fitted C_comp. It writes an IBIS 5.1 file, parses it
back, and plays the parsed model back in ngspice and in its own solver against
fresh transistor runs into loads that the extraction never saw. The method is
described in `doc/method.rst`.

## 1. Set-up and operation

Set-up takes two commands on a fresh clone. The first names the folder that
holds the sky130A kit, and the second builds a virtual environment in `.venv`
with Frivet and its Python packages (numpy, scipy, pandas, networkx,
matplotlib, and pytest with pyibis-ami for the tests), all installed from
PyPI.

    export PDK_ROOT=/opt/pdk
    make setup

The main job builds and checks the model of the default case, the test buffer
drv18, and the second command runs every test.

    make model
    make check

The project needs these tools, which `make` does not install.

| Tool | Use |
|---|---|
| Python 3.11 (`python3.11`) | Frivet itself |
| ngspice 45 | every simulation, in batch mode |
| sky130A under `$PDK_ROOT` | device models, loaded from `libs.tech/combined/sky130.lib.spice` |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |

## 2. The model

`make model` runs two commands. `frivet model tests/cases/drv18.spice` builds
the model, and `frivet check build/models/drv18 --netlist
tests/cases/drv18.spice` compares it with the transistors at tt, ss and ff and
writes the measured correlation into the model's [Notes] and `report.md`. On
2 cores the whole job takes about six minutes (351 s at commit 70dee8c, of
which `frivet model` took 64 s and `frivet check` 282 s).

The model folder is named after the netlist file (`build/models/drv18/`), and
the files in it after the subcircuit, in lower case. No pin setup is given.
The netlist pass first finds the rails, the pad and the inputs from the
netlist graph and confirms the drive-high, drive-low and 3-state vectors in
one ngspice run at tt. The folder then holds the files listed below.

| File | Contents |
|---|---|
| `drv18.ibs` | IBIS 5.1 file with typ, min and max columns, its [Notes] holding the method and the measured correlation |
| `drv18.playback.spice` | the parsed I-V tables and C_comp as ngspice B-source subcircuits |
| `drv18.pinmap.json` | the pin map the model was built from, as the netlist pass found it |
| `drv18.loads.toml` | the load list the model was built with, its fixtures and the loads it is compared into |
| `report.md`, `plots/` | corner runs, C_comp, table sizes and errors, I-V and V-t plots, Ku and Kd, the netlist pass's truth table, the measured correlation |
| `runs/pins/`, `runs/CORNER/`, `runs/CORNER/vt/` | the decks, logs and raw results of the netlist pass and of each corner's two processes, and `runs/times.json` |

Any other buffer is built and checked by the same two commands, with its own
netlist. The model folder then takes the netlist file's name, and the check
judges each figure against the specification's bounds, which are the same
for every buffer (Frivet method, section 7).

Each supply class has its load list: `tests/cases/loads.toml` for 1.8 V
buffers, with 12 ns edges, and `tests/cases/loads_3v3.toml` for 3.3 V
buffers, with 18 ns edges and beyond-rail loads that keep drv33's pad where
the kit's models stay stable (Frivet method, sections 7.2 and 7.3). `frivet
model --loads FILE` takes another list, which is copied into the model folder,
and the comparisons use the copy. A transient that ngspice stops with
'Timestep too small' fails with the time, the node and the load copy named.

    .venv/bin/frivet model path/to/mybuf.spice
    .venv/bin/frivet check build/models/mybuf --netlist path/to/mybuf.spice

A netlist with two complementary pads (pair18) is built by the same command
as a pair: one [Model] for each leg, a Series [Model] for the current between
the pads, [Diff Pin] and [Series Pin Mapping] (Frivet method, section 10). Its
settled levels are compared with `frivet compare`, over both pads and into
100 ohm between them (`dc_error_mv_differential`). Its transient comparison
is not built, so `frivet compare --tran` and `frivet check` refuse a pair, and
`frivet correlate --kinds dc` writes the settled levels alone. The pair18
model, played as a simulator plays it, fails the crossing-time bound into
pulls to a rail and, at ss, into 100 ohm between the pads.

    .venv/bin/frivet model tests/cases/pair18.spice
    .venv/bin/frivet compare build/models/pair18 --corner tt --netlist tests/cases/pair18.spice

[Manufacturer] holds the text of `frivet model --manufacturer TEXT`, and
without the option the words "Not given (frivet model --manufacturer)". The
[Package] values are zero, because the model is taken at the die pad.

The netlist pass alone is run by `frivet pins`, which prints the pin map and
the truth table of pad states behind it. An input that reaches devices but
changes no pad state (a drive-strength input, say) stops the pass with its
port named, and its level is then given with `--hold PORT=LEVEL`, to `frivet
pins` and `frivet model` alike. A held level is recorded in the pin map and in
the IBIS file's [Notes]. An input that reaches no device is held low, with a
warning on the terminal and a line in [Notes]. `frivet model --pinmap FILE`
builds from a given pin map instead. A corner whose process is not a section
of the kit's library, and a netlist or kit file that a deck would include but
that is missing, are refused before any run. An ngspice process that falls
back from Newton iterations to gmin or source stepping is named on the
terminal with its count, and every process's count stands in `report.md` and
`runs/times.json`.

    .venv/bin/frivet pins tests/cases/drv33.spice

The model is compared with the transistors at one corner by `frivet
compare`, which `frivet check` runs at every corner and sign-off runs in its
benches. Without `--tran` it compares settled levels, and with it the
crossing times of both input edges into every load, the model's replay of its
own fixtures, and the difference between Frivet's own transient solver and the
ngspice playback of the same model. Each prints its figures as `name = value`
and leaves a report, tables, plots and a record of its figures
(`figures.json`) in its run folder (`build/compare/CORNER/` and
`build/compare/CORNER/tran/` when run outside sign-off). `frivet correlate` writes the
figures of such records into the model's [Notes] and `report.md`, and refuses
records measured on a file that differs from the model outside [Notes].

    .venv/bin/frivet compare build/models/drv18 --corner tt --netlist tests/cases/drv18.spice
    .venv/bin/frivet compare build/models/drv18 --tran --corner tt --netlist tests/cases/drv18.spice
    .venv/bin/frivet correlate build/models/drv18 --runs build/compare

Five scripts in `bench/` make the tables of the documents and are not tests.
`bench/buffers.py` prints the drive, sizing and gate edges of the test
buffers (Test buffers), `bench/pair_skew.py` the skew between pair18's legs,
`bench/stable_range.py` the pad range in which drv33's
output transistors keep a positive body capacitance, with each load's settled
pad, `bench/solver.py MODEL_DIR` times the own solver against the ngspice
playback, and `bench/model_time.py NETLIST` times `frivet model` against its
critical path (Frivet method, section 8.5). The last two are run on two cores
with `taskset -c 0,1`.

## 3. Sign-off

Sign-off is run whole from the project's root with `make signoff`, which
builds the models of its cells, drv18, drv33 and pair18, runs `signoff run
signoff/frivet.toml` with the virtual environment on the path, and writes the
correlation that sign-off's benches measured into each model with `frivet
correlate --signoff build/signoff/frivet`. Sign-off's last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
on `signoff/pending`, the list of everything not yet built or met.

    make signoff

`.ci/run` performs all of the above on a fresh clone, checks each model's
pin map against its label and each committed sample in `tests/cases/models/`
against the model it builds, and prints `signoff/pending`.
