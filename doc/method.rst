Frivet method
=============

1. Design
---------

Frivet characterises a flat transistor netlist of a 3-state output buffer on
sky130A devices and writes an IBIS 5.1 model with typ, min and max columns
from the tt, ss and ff corners. The model is parsed back from its file, and
every later stage reads the parsed file. The stages of this release are listed
below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Module
     - Result
   * - Netlist pass
     - ``frivet.netlist``, ``frivet.discover``, ``decks/pins.spice``
     - rails, pads, inputs, the three confirmed input vectors, polarity and
       enable sense (the pin map)
   * - Bench
     - ``frivet.bench``, ``decks/corner.spice``, ``decks/vt.spice``; for a
       pair ``frivet.pairbench`` and ``decks/pair.spice``
     - raw I-V sweeps, admittance runs, a charge ramp and four V-t runs per
       corner
   * - Extraction
     - ``frivet.extract`` (``rows``, ``ivtables``, ``ccomp``, ``vt``,
       ``series``), ``frivet.parts``, ``frivet.pairmodel``
     - clamp and pull tables, C_comp, V-t tables, [Ramp], and for a pair the
       Series table and each leg's replay
   * - IBIS file
     - ``frivet.ibis``
     - ``NAME.ibs``, parsed back
   * - Switching coefficients
     - ``frivet.switching``
     - Ku and Kd of each edge and column from the parsed file
   * - Playback
     - ``frivet.playback``
     - ``NAME.playback.spice`` and the Ku and Kd sources
   * - Comparison
     - ``frivet.compare``, ``frivet.transient``, ``frivet.timing``
     - settled levels and crossing times of model and transistors in unseen
       loads, and the model's replay of its own fixtures
   * - Correlation
     - ``frivet.correlation``
     - the measured figures of the comparison at every corner in the
       model's [Notes] and ``report.md``

The netlist pass finds the pin map, so a netlist is characterised with no
pin setup. A given pin map replaces it, and its ports are then checked
against the subcircuit.

2. Netlist pass
---------------

2.1 Graph pass
~~~~~~~~~~~~~~

The netlist pass finds the pin map from the netlist, so no pin setup file is
given. ``frivet.netlist`` reads the one flat ``.subckt`` of the file, with
continuation lines, inline comments, ``.param`` cards and expressions in
braces or quotes, into a ``networkx`` graph whose nodes are nets and devices
and whose edges are device terminals. Only X instances of the sky130_fd_pr
transistors, junction diodes and resistors are read. Every refusal names the
file and the line: no ``.subckt`` or more than one, another device, a node
count that does not fit the device, a parameter with no value or an
expression that cannot be read. A transistor's width is W times its
multiplier (``m``), because W is the total width over its ``nf`` fingers.

``frivet.discover`` then finds the parts listed below, in this order.

.. list-table::
   :header-rows: 1

   * - Part
     - Rule
     - Refused when
   * - Supply and ground
     - the net on every pfet body and the net on every nfet body
     - either kind has bodies on two nets, or the net is not a port
   * - Pads
     - ports on a diffusion terminal (drain or source) of both a pfet and an
       nfet and on no gate, ranked by the width of the devices on them
     - no port qualifies, or more than two do and a clamp diode does not
       single out one or two of them
   * - Inputs
     - every other port
     - more than six
   * - Supply class
     - the thickest gate oxide among the transistors on a pad (g5v0d10v5
       gives 3.3 V, 01v8 gives 1.8 V)
     -

2.2 Confirmation run
~~~~~~~~~~~~~~~~~~~~

One ngspice process at tt (``decks/pins.spice``) places one copy of the
buffer per input combination. Each input is tied to the rail or to ground,
and each pad is held at half the rail by a voltage source. One operating
point gives the current of every pad in every combination. A pad that sinks
more than 100 uA drives low, one that sources more than 100 uA drives high,
and one under 1 uA is high-Z. A current between the two limits stops the
pass, naming the vector and the pad. An input whose net reaches no device is
a don't-care and is tied low, and an input given with ``--hold PORT=LEVEL``
is tied to that level. Neither is combined.

The same operating point gives the voltage of every gate of the output stack
in every combination. Those of the three chosen vectors, as shares of the
rail, set the bench's nodesets (section 3).

2.3 Decision
~~~~~~~~~~~~

Names and senses come from the confirmed states, never from port order or
from the width ranking.

1. The enable is the one input with a level that leaves every pad high-Z in
   every combination. The other level asserts it, and with it asserted every
   pad must drive in every combination.
2. The data input is the one input that changes a pad state while the enable
   is asserted.
3. Any other input reaches devices but changes no pad state (a
   drive-strength or slew-control input). It stops the pass with its port
   named, and a rerun with its level given builds the model at that level.
   The level is recorded in the pin map and in [Notes].
4. For one pad, the polarity is non-inverting when the pad follows the data
   input. For two pads, ``PAD_P`` is the pad that follows the data input and
   ``PAD_N`` must be its complement in every enabled combination.
5. The drive-high, drive-low and 3-state vectors are written from these
   decisions, with the data input low in the 3-state vector, and each is
   looked up again in the confirmed states. A vector that does not give its
   state stops the pass.

The last step catches the ``pad_polarity_swapped`` fault, a patch that swaps
the polarity decision for a single pad. With it the pass stops on drv18 with
"the drive_high vector leaves PAD (port 2) drive_low", before any model of
the wrong sense is written. The pin map check refuses a Polarity keyword
swapped alone. A whole map swapped and given with ``--pinmap`` passes the pin
map check and is stopped by the IBIS writer after the corner runs. A run of
``frivet model`` at commit 0b41c9d with such a map stopped with "[Pulldown]:
the typ column sources -14.6327m A at 205.000m V, inside the rails".

Any other pattern (two enables, two data inputs, a pad 3-stated while the
enable is asserted, two pads that are not complements) stops the pass with
the truth table printed. The pins are named as listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Port
   * - ``VCC``, ``GND``
     - supply and ground
   * - ``PAD`` or ``PAD_P`` and ``PAD_N``
     - the pad, or the leg that follows the data input and its complement
   * - ``A``
     - data input
   * - ``OE`` or ``OE_N``
     - enable, active high or active low
   * - ``IN_PORT``
     - an input held at a given level or a don't-care

``frivet pins NETLIST`` runs the pass alone and prints the pin map and the
truth table. ``frivet model NETLIST`` runs it first and writes the map it
found into the model folder, and ``--pinmap`` replaces it with a given map.

2.4 Test buffers
~~~~~~~~~~~~~~~~

The pass recovers the labelled pin map of each of the three test buffers
(``test_test_buffer_recovered``). ``frivet pins tests/cases/NAME.spice`` at
commit dafdaa1 printed the truth tables below, the pad current being positive
into the pad. Each column head gives the port and the pin found on it.

::

   truth table of drv18, pads held at 0.9 V, current into the pad
   1 (OE)   4 (A)    | 2 (PAD)
   0        0        | high_z       -5.082e-10 A
   0        1        | high_z       -5.082e-10 A
   1        0        | drive_low      +0.01176 A
   1        1        | drive_high     -0.01207 A

::

   truth table of drv33, pads held at 1.65 V, current into the pad
   1 (A)     5 (OE_N)  | 3 (PAD)
   0         0         | drive_high     -0.01294 A
   0         1         | high_z       +3.021e-11 A
   1         0         | drive_low      +0.02055 A
   1         1         | high_z       +3.021e-11 A

::

   truth table of pair18, pads held at 0.9 V, current into the pad
   1 (OE)     4 (A)      | 2 (PAD_N)                6 (PAD_P)
   0          0          | high_z       -2.479e-10 A  high_z       -2.479e-10 A
   0          1          | high_z       -2.479e-10 A  high_z       -2.479e-10 A
   1          0          | drive_high    -0.006034 A  drive_low     +0.009062 A
   1          1          | drive_low     +0.009062 A  drive_high    -0.006034 A

The drive currents of the buffers, their sizing and their gate edge times are
given in the datasheet of the test buffers (Test buffers, sections 3 to 5).


3. Bench
--------

Two decks per corner are written from ``decks/corner.spice`` (I-V sweeps,
admittance and charge check) and ``decks/vt.spice`` (the four V-t runs), and
each is run by one batch ngspice process in its own folder
(``runs/CORNER/`` and ``runs/CORNER/vt/``) with one thread. The six processes
run in a pool of as many workers as there are cores, the sweeps first and the
coldest corner first. Each process took 13 to 19 s on 2 cores at commit
70dee8c (section 8.5), so the order costs little either way. When one process
fails, the pool kills the ngspice processes that its other runs started and
that still run, and no other process.

Before any run, the process of every corner is looked up among the sections
of the kit's library, and a corner whose section is missing is refused with
the sections listed. Every file that the library includes is then followed
to the last level, in every section, as ngspice opens them all, and a
missing one is refused with the file and line that include it. A SIGTERM to
Frivet ends its running ngspice processes before it exits. Models are loaded with
``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER``, and
every run uses the kit's recommended ngspice behaviour (``ngbehavior=hsa``,
``ng_nomodcheck``). Under signoff, ngspice keeps the init file that signoff
gives it, which sets the same behaviour. The corner deck's change of
behaviour around its sweep (below) is skipped under an init file that sets
none.

The corner deck places three copies of the buffer, held in the drive-low,
drive-high and 3-stated vectors. Under ``ngbehavior=hsa`` ngspice solves
every DC sweep point from the junction initial values, and a point whose cold
start fails falls back to gmin stepping. The sweep therefore runs with the
behaviour unset, so that each point starts from the solution of the last. The
circuit stays as parsed under hsa, and the swept currents moved by at most
reltol times the current plus abstol (design review, section 8.1). Each copy,
in both decks, also carries a ``.nodeset`` on every gate of its output stack
(the transistors on channel paths from the pad to the rails, stacked enable
devices included) at the share of the rail that the netlist pass's operating
point gave that gate in the copy's state. With a given pin map the pass does
not run, and the gates of the transistors on the pad are set by kind (0 V on
the pull-up gate driving high, the rail otherwise, the rail on the pull-down
gate driving low, 0 V otherwise). A V-t copy whose first state drives the pad
to its fixture's own voltage (driving low into ``fixture_gnd_50``, driving
high into ``fixture_vcc_50``) also carries a nodeset on the pad at that
voltage. ngspice releases a nodeset before its last iterations, so the
solution is the one found without it (design review, sections 7.1 and 8.1).

Each process's ``run.log`` is read back after the runs. The deck echoes the
cell, corner, kit section, temperature and rail, and ngspice states the
temperature of each analysis, and both must match the corner whose column the
results fill. The operating points at which ngspice fell back to gmin or
source stepping are counted from the log, written into ``runs/times.json``
and ``report.md``, and named on the terminal when not zero. A log that cannot
be read or is cut short fails the build.

One swept source drives the three pads through unit
voltage-controlled sources, so one DC sweep gives all three states. The deck
holds the analyses below.

.. list-table::
   :header-rows: 1

   * - Analysis
     - State
     - Range
   * - I-V sweep
     - all three
     - Vcc_ss - 2 Vcc_ff to Vcc_ff - (Vcc_ss - 2 Vcc_ff), 5 mV steps
       (-2.34 V to 4.32 V for a 1.8 V buffer)
   * - Admittance
     - 3-stated
     - 1 V AC at 5 pad biases from 0 V to the rail, 1 MHz to 1 GHz at
       10 points a decade
   * - Charge check
     - 3-stated
     - ramp from 0 V to the rail in 10 ns
   * - V-t, 4 runs
     - switching
     - rising and falling edges into ``fixture_gnd_50`` and
       ``fixture_vcc_50``, 12 ns after the input edge

The sweep reaches past 2 Vcc_ff so that the rail-relative rows of the ff
column stay inside it. The operating point of each admittance run is written
and compared with its planned bias. A run fails, naming its folder, when
ngspice exits non-zero, prints an error, stops before the deck's end mark,
leaves an output missing or writes a NaN, or when the sweep does not span its
range.

The V-t runs drive the data input with a linear 50 ps ramp, from its level
in one driven vector to its level in the other, with every other input held
(the enable asserted). Only the data input may differ between the two
vectors. The input's 50 % crossing is read back from each copy's input and
must lie within 1 fs of the stimulus. The ramp starts 100 ps into the
transient, which ends 12 ns after the 50 % crossing, with a maximum step of
1 ps and ``reltol=1e-5``. Crossing times count from the 50 % crossing and the
V-t tables from the start of the ramp (section 4.6). A pad waveform whose last nanosecond moves by more than
0.5 mV, a transient that ends short of its stop, a missing vector or a NaN
fails the run, naming its folder.

The four V-t copies form a circuit of their own, run as a separate process.
In the corner circuit they would be solved again at every point of the I-V
sweep (design review T2). A circuit sourced into the corner deck after its
sweeps loaded the kit's models in 29.9 s, three times the 10.1 s of the deck's
own first load (ff, one core, ngspice's ``rusage`` at commit 1a7e620), so
each process now loads the models once.

4. Extraction
-------------

4.1 Error measure
~~~~~~~~~~~~~~~~~

A table value is judged at every raw point as its current error divided by
the local conductance of the sweep it stands for plus 1 mS. This is the level
error that a 1 kohm load would see. Every column of every table is held under
1 mV.

4.2 Clamp tables
~~~~~~~~~~~~~~~~

[GND Clamp] holds the 3-stated current up to Vcc_ss, the lowest rail of the
three corners, in every column, and ends on two zero rows. [POWER Clamp] holds
the 3-stated current less [GND Clamp] as played back, rail-relative, and also
ends on two zero rows. Played back together with linear extrapolation along
the end segments, the two tables give the 3-stated sweep from -Vcc_ff to
2 Vcc_ff in every column within 1 mV, and a model that misses is refused.
Within the rails the 3-stated current is nanoamperes, so the split point is
invisible against the 1 mS floor.

4.3 Pull tables
~~~~~~~~~~~~~~~

[Pulldown] is the drive-low sweep less the two clamp tables as played back,
and [Pullup] is the drive-high sweep less the same, rail-relative. The pull
tables are judged with the conductance of their driven sweep. A driven state
of the model, pull table and clamps together, then replays its sweep within
1 mV, and the model is refused when it does not. Subtracting the played-back
clamps puts their interpolation error into the pull table. Subtracting the raw
3-stated sweep left 1.9 mV at ff where the two slopes partly cancel.

4.4 Row selection
~~~~~~~~~~~~~~~~~

The three columns of a table share its rows, which are chosen from a grid of
candidates (5 mV for I-V tables, 1 ps for V-t tables). The rows 0, each
corner's Vcc and both ends of an I-V table, and both ends of a V-t table, are
always present. Values are rounded to six significant digits before they are
judged, so the stop holds for the table as written.

Between required rows, the rows are the fewest that hold every column under
the stop. For a start row, each raw point ahead gives the range of chord
slopes that keeps it under the stop, and the running intersection of these
ranges is a cone. A chord to a later candidate is kept while its slope lies
inside the cone of every raw point it spans, in every column, and a
breadth-first search over the kept chords finds the shortest path. Placing
each row as far as possible from the last, as the first release did, used
twice the rows on a zigzag column (design review W8). A table that needs
more rows than its limit is an error that names the table and the error
reached.

Pad-relative tables span the whole sweep. Rail-relative tables start at
Vcc_ss - 2 Vcc_ff and end at 2 Vcc_ff, the widest range that every column's
sweep holds.

4.5 C_comp
~~~~~~~~~~

C_comp of each corner is Im(Y)/(2 pi f) of the 3-stated pad, averaged over
10 MHz to 1 GHz at each bias and then over the swing, each bias weighted by
the share of the swing it stands for (trapezoid rule). It is then the charge
per volt of a swing from 0 V to the rail. The charge check integrates the
ramp current less the 3-stated DC current at each ramp voltage, divides by the
swing, and must agree within 5 %. A spread over 10 % across the band at one
bias is written in [Notes] as a warning. The drain junctions make C vary with
bias, which is reported but not warned of.

4.6 V-t tables
~~~~~~~~~~~~~~

Each edge into each fixture gives one [Rising Waveform] or [Falling Waveform]
from the start of the input ramp. The table ends 1 ns after the last raw
point, in any column, that lies more than 0.5 mV (the row stop) from that
column's final level, the time-weighted mean of its last nanosecond. Many
simulators hold a waveform table for its whole length, and a table that ran
to the end of the 12 ns transient would limit the toggle rate to under
80 MHz. Both tables of an edge end at the later of their two ends, because
the switching coefficients are solved over the window the two share and held
after it. A column that leaves the band less than 1 ns before its run ends
fails the build. The voltage error of every column
against its own raw waveform is held under 0.5 mV, with at most 1000 rows. R_fixture is the fixture's resistor, and
V_fixture, V_fixture_min and V_fixture_max are its source at each column's
rail (0 V or Vcc).

The tables start at the start of the input ramp, 25 ps before the 50 %
crossing from which crossing times are counted. The ramp pushes the pad
through the pre-driver from its start, by up to 28 mV by the 50 % crossing,
so a table starting there would begin off the rest level of the I-V tables
(design review T1). At the start of the ramp every pad still rests, and the
first and last rows of each table lie at the levels that the I-V tables give
into its fixture.

4.7 [Ramp]
~~~~~~~~~~

[Ramp] gives 20 % to 80 % of the swing over its time, as the IBIS
specification's [Ramp] section defines it. The rising rate is taken into the
fixture to ground and the falling rate into the fixture to the rail, the loads
that section names, and both fixtures must have the one resistance written
as R_load (50 ohm). The swing lies between the waveform's first and last
samples, and each crossing is the last in the edge's direction.

5. IBIS file
------------

The file holds [IBIS Ver] 5.1, the header keywords, [Notes] on the method,
the C_comp figures of each corner and the measured correlation, [Component]
with [Manufacturer], a zero [Package] and a [Pin] list of the pad and rails,
and one [Model] of type 3-state. [Manufacturer] holds the text given with
``frivet model --manufacturer``, and "Not given (frivet model
--manufacturer)" without it. [Notes] states that the model is taken at the
die pad with the [Package] values zero. Numbers are
written with six significant digits and one scale suffix out of f, p, n, u, m
and k, and never with a unit letter or M. The parser reads the general syntax
and stops with the line number on anything else. ``write(parse(file))``
reproduces the file byte for byte.

The [Model] carries the timing test load as the subparameters Vmeas, Cref,
Rref and Vref, each written ``NAME = VALUE``. Rref is the R_load of [Ramp]
(50 ohm), Cref is zero because the [Ramp] fixtures hold no capacitance, and
Vmeas and Vref are half the typ rail. The [Ramp] fixtures end at 0 V for the
rising edge and at the rail for the falling one, and one Vref cannot hold
both. Into 50 ohm to 0 V drv18's typ column rises only to 0.654 V, under a
Vmeas of 0.9 V, and into 50 ohm to the rail it falls only to 1.187 V, so
neither fixture voltage serves as Vref. The build plays the model's tables
into Rref to Vref in every column and refuses a model whose drive-low and
drive-high levels do not lie on both sides of Vmeas.

After the I-V tables the [Model] holds [Ramp] (each rate an unreduced
fraction dV/dt, and R_load), then two [Rising Waveform] and two [Falling
Waveform] tables with R_fixture, V_fixture, V_fixture_min and V_fixture_max.
The writer refuses a rising waveform that does not end above its start, a
falling one that does not end below it, a [Pulldown] that sources or a
[Pullup] that sinks current with the pad inside a column's rails, and a V-t
table of more than 1000 rows or of times that do not rise as written.

Text is wrapped so that no line begins with ``[``, because a reader that
strips indentation takes such a line for a keyword. pyibis-ami's IBIS parser
reads every file that the tests write and every committed file as a second
reader, and its C_comp and table sizes are compared with Frivet's. It refuses
one committed syntax case, which spells reserved words in another case; the
limit stands on the pending list.

6. Switching coefficients
-------------------------

Ku and Kd of each edge and column are solved from the parsed file, as an IBIS
simulator derives them, by ``frivet.switching.solve``, which every playback
uses. The two V-t tables of the edge are interpolated linearly onto a 1 ps
grid, and at every grid point the two fixtures give two equations.

::

    Ku Ipu(Vcc - v) + Kd Ipd(v) = (Vfix - v)/Rfix - Ipc(Vcc - v) - Igc(v) - C_comp dv/dt

The I-V tables are read linearly and extrapolated along their end segments,
as ngspice's ``pwl()`` reads them. dv/dt is the mean of the two adjacent
segment slopes, one-sided at the ends. A determinant under 1e-3 of the larger
of the two diagonal products stops the solve with the time named.

The playback writes Ku and Kd as PWL sources at the same 1 ps density,
starting at the start of the input ramp. Until one grid step before it, each
source holds the driven state before the edge (Ku 0 and Kd 1 for a rising
edge), as an IBIS simulator does, so a first row off the rest level of the
I-V tables shows in the fixture replay.

7. Playback and comparison
--------------------------

``NAME.playback.spice`` holds one subcircuit per column with ports pad, vcc,
gnd, ku and kd. Each table is a B-source current with ``pwl()`` of the pad or
rail-relative voltage. The pull tables are scaled by the voltages of ku and kd,
and C_comp is a capacitor from pad to ground.

``frivet compare`` takes the operating point of every load of the model's
load list (section 7.2) in each judged state, once on the transistor
netlist with sign-off's header and netlist and once on the model with the pull
tables scaled 1/0, 0/1 and 0/0. High-Z is judged only on loads with a DC path.
It prints the worst level error of each load class in mV. The series R and
shunt C loads carry no DC current, so their figures judge only the driven end
levels.

``frivet compare --tran`` drives both edges of the data input into every
load, in one ngspice process for the transistors (sign-off's header and
netlist, the input edge of the V-t runs through the pin map) and one for the
model. The model is driven as an IBIS simulator drives it. The file's
Polarity keyword decides which pad edge an input edge gives, and the Ku and
Kd sources of that edge drive the playback subcircuit, which holds C_comp,
from the start of the input ramp.
The thresholds lie at 20, 50 and 80 % of the transistor's settled swing at
the observed node, and each crossing time is the last crossing in the
swing's direction, in both runs. An edge is timed when its settled swing is
at least half the rail. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``timing_ratio_CLASS``
     - worst abs(dt) / max(0.05 t, 2 ps) over the timed edges and thresholds
       of the class, t from the input's 50 % crossing
   * - ``fixture_error_mv``
     - worst difference, over each table's window, of the model driven into
       each of its own fixtures and its V-t table, both edges, with C_comp
       at 0.5, 1 and 2 times its value and Ku and Kd solved for each
   * - ``solver_error_mv``
     - worst difference of the own solver and the ngspice playback of the
       same model over every run of the model deck (every load, both
       fixtures at the three C_comp scales, both edges) and the list's
       whole edge window

A waveform that has not settled, a missing crossing on a timed edge or a
failed run fails the bench. The run folder receives ``crossings.csv`` (every
crossing), ``tran_report.md`` (the worst crossing of each load and edge, the
untimed edges with their swings, the fixture runs and the own solver's
figure with its Newton iteration counts) and overlay plots of transistor,
ngspice playback and own solver for each load (``plots/tran_LOAD.png``), the
fixture runs (the own solver dotted) and Ku and Kd.

Each comparison run leaves ``figures.json`` in its folder: the figures as
printed, the load, edge and threshold or state of each class's worst case,
the untimed edges with their swings, the command line, the commit and the
SHA-256 of the model's file with its [Notes] block left out. ``frivet check
MODEL_DIR --netlist NETLIST`` runs both comparisons at tt, ss and ff, and
``frivet correlate`` writes the figures of one DC and one transient record
per corner into the model. It adds a block to [Notes] (each class's worst
timing ratio and DC error at each corner, the fixture and solver figures, the
untimed edges, each figure over its bound, the commands, the commits
and the leading 20 hexadecimal digits of the digest) and a section to
``report.md``, and replaces an earlier block. The bounds are the
specification's and the same for every buffer, so a buffer of any name is
checked. They are held once in ``frivet.bounds`` and listed below, and a
test keeps them equal to every locked [[spec]] row that names the same
figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
   * - ``timing_ratio_CLASS``
     - 1 (a crossing within 5 % of its time or 2 ps)
   * - ``dc_error_mv_CLASS``
     - 15 mV
   * - ``solver_error_mv``
     - 1 mV
   * - ``fixture_error_mv``
     - 2 mV

A record whose digest differs from the
model's, a missing corner or kind, or a second record of one corner and kind
is refused, and the rewritten file must keep its digest. With ``--signoff``
the records are those of sign-off's last run, and each [[spec]] figure that
sign-off's ``report.json`` holds must equal the worst of the records, so the
comparison is not run twice in CI.

7.1 Own solver
~~~~~~~~~~~~~~

``frivet.solver`` plays the model back without ngspice. It stamps nodal
equations for resistors, capacitors, inductors, DC and PWL voltage sources,
the IBIS driver and a Series element between two pads. Voltage sources and
inductors carry a branch current unknown. The driver holds the four tables
of one column, the pull-down and pull-up scaled by Kd and Ku, and C_comp from
the pad to ground. The tables are read linearly and extended along their end
segments, as ngspice's ``pwl()`` reads them, and a table with an NA or
voltages that do not increase is refused.

``frivet compare --tran`` builds one circuit from the parsed file, the Ku and
Kd points that the ngspice playback deck receives (``playback.coefficient_points``)
and the load list. Every run of the model deck becomes a part of it, so all
loads of one corner are stepped together as one numpy system. The run starts
from a DC point at t = 0, with capacitors open, inductors shorted and every
source at its value at t = 0, and steps trapezoidally in fixed steps of 1 ps
to the end of the list's edge window. Each step is solved by Newton's method to
1 uV and 1 nA, with updates scaled down to 0.5 V at the node that moves most.
Fifty updates without convergence fail the run, naming the loads whose nodes
have not settled and the time. The solver runs while the two ngspice
processes of the bench run, and ``solver_error_mv`` reads the ngspice
waveform linearly at the solver's steps.

Each element is checked against a closed form in ``tests/test_solver.py``: an
RC ramp response, an RL step, an LC tank whose energy the steps keep and
whose period is 2 pi sqrt(LC), a linear driver into a resistor with its levels
and time constant, and a linear and a two-segment Series element.

7.2 Load lists
~~~~~~~~~~~~~~

Each supply class has its own load list in ``tests/cases/``, and each list
holds the two fixtures, the unseen loads and the window of each compared
edge (``edge_window_ns``, 1 to 100 ns). Both lists hold the same fixtures and
the same load classes. They are listed below.

.. list-table::
   :header-rows: 1

   * - List
     - Buffers
     - Edge window
     - Beyond-rail loads
   * - ``loads.toml``
     - 1.8 V (drv18, pair18)
     - 12 ns
     - ``pull_over_1k`` (1 kohm to 1.5 Vcc), ``pull_over_50`` (50 ohm to
       2 Vcc), ``pull_under_50`` (50 ohm to -Vcc)
   * - ``loads_3v3.toml``
     - 3.3 V (drv33)
     - 18 ns
     - ``pull_over_1k`` (1 kohm to 1.5 Vcc), ``pull_over_50_125pct`` (50 ohm
       to 1.25 Vcc), ``pull_under_50_38pct`` (50 ohm to -0.38 Vcc)

drv33 into 15 pF at ss still moves 5.8 mV in the last nanosecond of a 12 ns
edge, and 18 ns lets it settle. ``frivet model`` takes the list of the
buffer's supply class, or the one given with ``--loads``, measures the V-t
tables into its fixtures and copies the list into the model folder as
``NAME.loads.toml``. ``frivet compare`` and ``frivet check`` compare into
that copy. A list given to them with ``--loads`` must hold the same
fixtures, since the model's V-t tables were measured into them, and a model
folder without its list is refused. Each list states its supply class, and
a list of another class than the buffer's is refused by both commands,
because the fixtures are given as shares of the rail and would compare
equal. The folder's list must also hold the fixture of each V-t table of the
model, by its resistance and its voltage in every column. The comparison's
transients, their reading and the own solver run for the list's window. The
V-t runs of the bench keep their 12 ns.

7.3 Stable range of a 3.3 V buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With its pad far enough past a rail, a g5v0d10v5 output transistor runs in
reverse with its body junction forward biased, and the kit model gives it a
negative body capacitance (``cbb``) behind its body resistor network. A
transient with a driven pad there is unstable. drv33 into the 1.8 V list's
``pull_over_50`` and ``pull_under_50`` stops with 'Timestep too small' at
every corner, each load alone, the pad growing before the input moves. No
simulator option helps, and turning the body network off moves the settled
levels by up to 172 mV.

``bench/stable_range.py`` sweeps the pad of drv33 in each state from -2 V to
the rail plus 2 V in 5 mV steps with ``cbb`` of every MOSFET on the pad
saved, and finds for each state the interval around 0 V to the rail in which
every such ``cbb`` is positive. An edge passes between the two driven
states, so a driven pad is held to the intersection of their intervals. The
3-stated pad is reached only by operating points, which no capacitance
enters, and is held to its own state's interval, which spans the whole sweep
at every corner. The run of ``bench/stable_range.py`` at commit cc7046f gave
the ranges below, together with the 3-stated pad current at each end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Low end (V)
     - High end (V)
     - 3-stated current at the low end
     - 3-stated current at the high end
   * - tt
     - -0.710 (X2, driving low)
     - 3.955 (X1, driving high)
     - -0.837 mA
     - 6.7 uA
   * - ss
     - -0.730 (X2, driving low)
     - 3.660 (X1, driving high)
     - -5.43 mA
     - 41 uA
   * - ff
     - -0.715 (X2, driving low)
     - 4.260 (X1, driving high)
     - -0.40 mA
     - 2.3 uA

The two 50 ohm beyond-rail loads of the 3.3 V list hold every driven pad
161 mV or more inside the range at every corner, as listed below from the
same run. The 3-stated pad goes further (to -0.92 V and 4.49 V) and loads the
clamps with 7.6 to 9.0 mA below ground. ``pull_over_1k`` is kept from the
1.8 V list, since its driven pads lie 531 mV or more inside.

.. list-table::
   :header-rows: 1

   * - Load
     - State
     - tt (V)
     - ss (V)
     - ff (V)
     - Least margin (mV)
   * - ``pull_over_50_125pct``
     - driving high
     - 3.770
     - 3.479
     - 4.049
     - 181 (ss)
   * - ``pull_over_50_125pct``
     - driving low
     - 3.042
     - 2.966
     - 3.088
     - 695 (ss)
   * - ``pull_under_50_38pct``
     - driving high
     - -0.464
     - -0.569
     - -0.280
     - 161 (ss)
   * - ``pull_under_50_38pct``
     - driving low
     - -0.516
     - -0.553
     - -0.476
     - 177 (ss)

Through an edge the pad goes past both settled levels, because one output
transistor turns off before the other turns on, and the settled criterion
alone is not enough (a 50 ohm load to -0.40 Vcc met it and gave X2 a negative
``cbb`` through an edge at ff). The script therefore also runs both data
edges into each beyond-rail load with ``cbb`` saved. Through every edge of
the 3.3 V list every pad device keeps a positive ``cbb``. The least is
2.93 fF (X2, ``pull_under_50_38pct`` falling at ff, the pad at -0.874 V), and
elsewhere it stays above 16 fF.

Inside the range the upper clamp carries under 1 uA, so only the lower side
can load the clamps of a driven pad. Skipping the clamp subtraction moves a
judged figure through ``pull_under_50_38pct``, measured with a copy that
carried the ``clamp_subtraction_skipped`` patch and the build's row and
replay limits lifted: ``dc_error_mv_pull_rail`` at ss rose from 0.95 mV to
9.53 mV (driving high, the pad 9.5 mV high), and at tt and ff it stayed at
0.67 and 0.88 mV. The fault itself stops the build (section 9.4).

7.4 Stopped transients
~~~~~~~~~~~~~~~~~~~~~~

When ngspice stops a transient with 'Timestep too small', the run fails with
the time, the node or instance that ngspice named, and the copy of the deck
that owns it. A copy ``NAME`` owns its buffer instance ``xNAME`` and all
inside it, its nets ``NAME_*``, ``p_NAME``, ``pad_NAME``, ``ref_NAME`` and
``in_NAME_*``, and the elements and branches named after them. The copies
are the loads of the comparison on each data input edge, the model's fixture
runs and the V-t runs of the bench.

All copies of a corner share one transient, so the node that ngspice names
may lie in a copy that is not at fault. drv33 with the 1.8 V list's
beyond-rail loads names a node of ``series_33`` at every corner, and
drv33_perimeter does the same at tt and ff. After a stop of the transistor
run, each load is therefore run alone on the pool, up to twice the time of
the stop plus 1 ns, and the failure names each load that stops alone with its
time and node, and the number that run through (section 9.5).

8. Results on drv18
-------------------

The figures of this section come from ``frivet model tests/cases/drv18.spice``
and ``signoff run signoff/frivet.toml`` with the sources of commit 83f77a8,
whose ``drv18_dc`` and ``drv18_tran`` benches run ``frivet compare`` at each
corner. Commits 767da4c and 30706e4 gave the same figures but for the shunt
C timing ratio at ss (0.2511 there). The wall times were measured on 2 cores
(``taskset -c 0,1``) at the commits named in their table.

8.1 Settled levels
~~~~~~~~~~~~~~~~~~

The settled level errors of the model against the transistors are listed
below in mV, with the load and state of the worst case. The bound of each
figure is 15 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``dc_error_mv_series_r``
     - ``dc_error_mv_shunt_c``
     - ``dc_error_mv_pull_rail``
     - Worst pull-to-rail case
   * - tt
     - 0.0000
     - 0.0000
     - 0.4685
     - ``pull_over_1k``, drive low
   * - ss
     - 0.0001
     - 0.0001
     - 0.8977
     - ``pull_over_1k``, drive low
   * - ff
     - 0.0000
     - 0.0000
     - 0.7454
     - ``pull_over_1k``, drive low

The worst cases sit on the 1 kohm load, the weakest one, whose level error
the 1 mV measure bounds.

8.2 Tables and C_comp
~~~~~~~~~~~~~~~~~~~~~

[Pulldown] holds 60 rows, [Pullup] 52, [GND Clamp] 32 and [POWER Clamp] 42.
The worst measure of any I-V table, and of any state replayed from the
tables, is 0.99996 mV. The V-t tables hold the rows below, and every column
lies within 0.5 mV of its raw waveform. Each column's waveform last lies more
than 0.5 mV from its final level at the time listed, in ns from the start of
the input ramp, and the tables of an edge end 1 ns after the latest of these.
The figures come from ``frivet model tests/cases/drv18.spice`` at commit
83f77a8.

.. list-table::
   :header-rows: 1

   * - Table
     - Rows
     - Last exit, tt (ns)
     - Last exit, ss (ns)
     - Last exit, ff (ns)
     - End (ns)
   * - [Rising Waveform] into ``fixture_gnd_50``
     - 56
     - 0.725
     - 1.087
     - 0.514
     - 2.087
   * - [Rising Waveform] into ``fixture_vcc_50``
     - 50
     - 0.475
     - 0.656
     - 0.362
     - 2.087
   * - [Falling Waveform] into ``fixture_gnd_50``
     - 44
     - 0.347
     - 0.437
     - 0.299
     - 2.076
   * - [Falling Waveform] into ``fixture_vcc_50``
     - 53
     - 0.806
     - 1.076
     - 0.631
     - 2.076

The tables ran to 12.025 ns before commit 83f77a8 and held 56, 50, 45 and 54
rows. The rows before each table's last interior row are unchanged, and so
are Ku and Kd up to that row (within 1e-13). In the last segment, where the
earlier tables ran on to 12.025 ns, the coefficients differ by up to 1.6e-3
(the min column, rising edge) and the earlier ones moved on by the same
amount over the rest of the window. ``fixture_error_mv`` came out as before
at the three corners (table of section 8.3), and of the timing ratios only
the shunt C figure at ss moved, by 0.0001.

The extraction gave the C_comp and [Ramp] figures below.

.. list-table::
   :header-rows: 1

   * - Column
     - C_comp (fF)
     - Ramp charge error
     - dV/dt_r
     - dV/dt_f
   * - typ (tt)
     - 39.2
     - -0.50 %
     - 0.3926 V / 130.8 ps
     - 0.3678 V / 133.4 ps
   * - min (ss)
     - 43.5
     - -2.89 %
     - 0.2913 V / 211.4 ps
     - 0.2528 V / 193.9 ps
   * - max (ff)
     - 36.0
     - -0.57 %
     - 0.5134 V / 86.4 ps
     - 0.5560 V / 91.1 ps

The least determinant of the two-fixture system is 0.868 of the larger
diagonal product, at ff on the falling edge.

Into the timing test load (50 ohm to 0.9 V) the model's tables give the
driven levels below, which lie on both sides of Vmeas (0.9 V) in every column.
The typ high level into 50 ohm to 0 V, 0.654 V, agrees with the [Ramp] rising
swing of the raw waveform (0.3926 V over 60 % of the swing, 0.654 V).

.. list-table::
   :header-rows: 1

   * - Column
     - Drive low (V)
     - Drive high (V)
   * - typ (tt)
     - 0.4107
     - 1.3306
   * - min (ss)
     - 0.5350
     - 1.2060
   * - max (ff)
     - 0.2587
     - 1.4747

8.3 Crossing times and fixture replay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The timing figures of each class and the fixture figure are listed below.
The bound of each timing ratio is 1 and that of ``fixture_error_mv`` 2 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``timing_ratio_series_r``
     - ``timing_ratio_shunt_c``
     - ``timing_ratio_pull_rail``
     - ``fixture_error_mv``
   * - tt
     - 0.3950
     - 0.2577
     - 1.6678
     - 0.5076
   * - ss
     - 0.3977
     - 0.2512
     - 1.6595
     - 0.4885
   * - ff
     - 0.4229
     - 0.6372
     - 1.9849
     - 0.5626

The worst fixture replay lies at the first row of the rising table into
``fixture_vcc_50``, where the driven state held before the edge meets the
table. It is the difference between the table's first row and the rest level
of the I-V tables in that fixture.

The pull-to-rail figure misses its bound at every corner, as the review of
revision 3 found (finding 10), so its locked row is not in the sign-off
configuration and the miss stands on the pending list. The worst ratio of
each timed pull load is listed below, each on the falling edge.

.. list-table::
   :header-rows: 1

   * - Load
     - tt
     - ss
     - ff
   * - ``pull_up_150``
     - 1.45 (80 %)
     - 1.12 (80 %)
     - 1.73 (80 %)
   * - ``pull_down_150``
     - 0.69 (20 %)
     - 0.38 (20 %)
     - 1.11 (80 %)
   * - ``pull_mid_100``
     - 1.49 (80 %)
     - 1.52 (20 %)
     - 1.19 (80 %)
   * - ``pull_over_1k``
     - 1.67 (80 %)
     - 1.66 (80 %)
     - 1.98 (80 %)

``pull_over_50`` swings 188, 198 and 22 mV at tt, ss and ff, and
``pull_under_50`` 68, 86 and 18 mV, so these edges are untimed and judged for
their settled levels only.

The miss is not drv18's alone. At the review of commit 1a7e620 the models
were compared on a 1.8 V inverting buffer that the project has not been
given, with a stronger output stage behind two series pfets, and on loads
outside the project's list. Settled levels held everywhere, within 0.89 mV,
but timing did not. That buffer's shunt C class gave 1.69, 1.18 and 2.57 at
tt, ss and ff, worst on the falling edge into 15 pF at the 20 % crossing with
the model 20 to 40 ps late, because its output nfet gate arrives 13 to 63 ps
earlier into 15 pF than into the rail fixture. Its pull-to-rail class gave
2.2 to 5.1, and drv18 on a 220 ohm pull to half the rail gave 1.85, 2.03 and
1.72. The finding stands on the pending list as ``miss:review:timing``. The
two-waveform model carries one gate arrival per edge, taken in the two 50 ohm
fixtures, and a load that moves the output gate's arrival by more than the
timing bound is outside what it can carry.

The ``c_comp_compensation_removed`` fault, which drops the C_comp term from
the solve, moves ``fixture_error_mv`` to 28.7, 20.3 and 43.7 mV at tt, ss
and ff, each worst at twice C_comp. The timing ratios of the series R and
shunt C classes stay within their bound with the fault (0.80 at most, shunt C
at ff), so the fixture figure is the one that catches it.

8.4 Own solver
~~~~~~~~~~~~~~

``frivet compare build/models/drv18 --tran --corner CORNER`` at commit
bfc152b, on the model that ``frivet model`` wrote at commit 0b41c9d, gave the
own solver's figures below. The worst difference lies on a pull load at a
fast pad edge, where the ngspice playback takes steps shorter than 1 ps (0.04
to 0.51 ps within 20 ps of the worst point at tt).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``solver_error_mv``
     - Run and time of the worst difference
     - Newton updates per step (steps)
   * - tt
     - 0.1239
     - ``pull_over_1k`` pad fall, 152 ps after the input's 50 % crossing
     - 1 (5949), 2 (5911), 3 (265), 10 (1, the DC point)
   * - ss
     - 0.0705
     - ``pull_under_50`` pad rise, 23 ps before the input's 50 % crossing
     - 1 (4510), 2 (7373), 3 (242), 9 (1, the DC point)
   * - ff
     - 0.4384
     - ``pull_over_1k`` pad fall, 120 ps after the input's 50 % crossing
     - 1 (7004), 2 (4892), 3 (228), 4 (1), 11 (1, the DC point)

``bench/solver.py`` times the two playbacks of the same model and loads (32
runs, 59 nodes, 23 branch currents, 12125 steps) in one process.
``taskset -c 0,1 .venv/bin/python bench/solver.py MODEL_DIR --corner tt
--repeat 3 --profile`` at commit bfc152b gave the figures below. The own solver
takes about half the time of the ngspice playback, against an aim of at most
twice it.

.. list-table::
   :header-rows: 1

   * - Item
     - Measured
   * - ngspice playback, one process
     - 12.51 s, 12.56 s, 13.08 s
   * - own solver, circuit built and stepped
     - 6.82 s, 6.72 s, 7.09 s
   * - ratio of the medians, own solver over ngspice
     - 0.543
   * - own solver's peak traced memory (``tracemalloc``, a separate run)
     - 18.3 MiB
   * - peak resident memory of the benchmark process
     - 208.2 MiB

Of the 8.6 s of a profiled run, the table reads and Jacobian stamps of the
drivers take 4.4 s, the dense solves 2.3 s and the rest of Newton's loop
1.5 s. In the bench the solver runs while the ngspice processes run, and
``frivet compare --tran`` took 52.4 to 56.5 s a corner on the free cores of the
machine with its own solver taking 9.0 to 12.2 s of it.

8.5 Wall times
~~~~~~~~~~~~~~

The wall times on 2 cores (``taskset -c 0,1``) are listed below against the
budgets of the plan. Until commit f20bb13 each corner was one ngspice process
whose deck sourced the V-t circuit after its sweeps, loading the kit's models
a second time. Since then each corner runs two processes (section 3), and the
output gates carry nodesets. The rows from commit 70dee8c on were measured on
a machine on which one load of the kit's models takes 8 to 10 s, about twice
as long as on the machine of the earlier rows, and the two are not
comparable. On it, commit 1a7e620 built drv18 in 128.3 s (130.8 s of process
wall time), its corner decks taking 50.6 s (tt), 57.6 s (ss) and 82.3 s (ff).
Since commit 34e497c ``frivet model`` runs the netlist pass before the
corners. The times of the pass and of the model are those that the commands
print, and process wall times follow in parentheses.
``bench/model_time.py`` gives the critical path as the pass, the slowest
corner's two processes and the extraction, and the least time that two cores
allow as the pass, half of the six corner processes and the extraction.

.. list-table::
   :header-rows: 1

   * - Item
     - Measured
     - Commit
     - Budget
   * - ``frivet model tests/cases/drv18.spice``, process wall time, three runs
       of ``bench/model_time.py``
     - 36.6 s, 40.9 s, 42.7 s, the pass taking 5.5 to 6.2 s and the
       extraction 3.5 to 3.7 s
     - f8f8c09
     - 60 s
   * - the critical path of the same runs, and the ratio of the wall time to it
     - 25.7 s, 29.8 s, 29.2 s, ratios 1.428, 1.372, 1.462
     - f8f8c09
     - at most 1.3 times
   * - one corner process of the same runs, each on a core of its own
     - 5.9 s to 9.5 s (sweeps), 8.8 s to 11.9 s (V-t)
     - f8f8c09
     -
   * - ``frivet model tests/cases/drv18.spice``, process wall time, three runs
       of ``bench/model_time.py``
     - 59.5 s, 60.1 s, 55.5 s, the pass taking 9.6 to 12.1 s and the
       extraction 4.1 to 5.7 s
     - aa4bebe
     - 60 s
   * - the critical path of the same runs, and the ratio of the wall time to it
     - 41.9 s, 41.4 s, 40.1 s, ratios 1.421, 1.450, 1.385
     - aa4bebe
     - at most 1.3 times
   * - one corner process of the same runs, each on a core of its own
     - 8.9 s to 10.5 s (sweeps), 13.0 s to 15.9 s (V-t)
     - aa4bebe
     -
   * - ``frivet model tests/cases/drv18.spice``, process wall time, three runs
       of ``bench/model_time.py``
     - 71.9 s, 68.3 s, 72.1 s, the pass taking 10.3 to 10.9 s and the
       extraction 5.5 to 5.6 s
     - 70dee8c
     - 60 s
   * - the critical path of the same runs, and the ratio of the wall time to it
     - 50.1 s, 49.7 s, 51.4 s, ratios 1.436, 1.375, 1.404
     - 70dee8c
     - at most 1.3 times
   * - the least time on 2 cores of the same runs
     - 65.1 s, 65.3 s, 66.5 s
     - 70dee8c
     -
   * - one corner process (I-V sweeps, or V-t runs), each on a core of its own
     - 13.4 s to 17.9 s (sweeps), 14.7 s to 19.3 s (V-t)
     - 70dee8c, and CI
     -
   * - ``frivet model`` as printed, in CI and in one run on a clean clone
     - 62.0 s, 59.3 s
     - 70dee8c (CI), 17c0ebb
     - 60 s
   * - ``make model`` (``frivet model`` and ``frivet check`` at three corners)
     - 350.7 s, ``frivet model`` 64.4 s and ``frivet check`` 282.2 s of it
     - 70dee8c
     -
   * - whole CI run (``.ci/run`` on a fresh clone, empty HOME)
     - 1067 s, of which ``make check`` 426 s, the spec check 166 s and the
       faults 333 s
     - 70dee8c
     - 45 min

Since commit aa4bebe the sweeps run from point to point (section 3). The
runs at aa4bebe and f8f8c09 were both made with another job on the other six
cores. The netlist pass, one operating point after the load of the kit's
models, took 9.6 to 12.1 s in the first and 5.5 to 6.2 s in the second, so
the machine itself ran about twice as fast in the second.
``frivet model`` met its budget in five of these six runs and misses the aim
of 1.3 times the critical path, and the miss stands on the pending list. The
V-t processes now outlast the sweeps, so two cores cannot pair the six corner
processes evenly. Each of the seven processes loads the kit's models once, in
8 to 10 s on this machine, which is most of each process. The pass cannot
overlap the corners, whose decks need its pin map, and the extraction follows
them. At commit 70dee8c, with three corners of nearly equal work on two
cores, the wall time was at least the pass, one and a half corners and the
extraction (about 67 s), 1.33 times the critical path. The earlier
measurements, on the first machine, are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Measured
     - Commit
     - Budget
   * - netlist pass of drv18 (``frivet pins tests/cases/drv18.spice``), one
       ngspice process at tt
     - 5.3 s, 4.8 s, 4.8 s (5.6 s, 5.1 s, 5.2 s)
     - 0b41c9d
     - part of the model's 60 s
   * - ``frivet model tests/cases/drv18.spice``, netlist pass and 3 corners
     - 54.4 s, 59.9 s, 57.5 s (55.4 s, 61.1 s, 58.5 s), the pass taking 4.7
       to 4.9 s of each
     - 0b41c9d
     - 60 s
   * - ``frivet model`` of drv18 from its pin map, 3 corners
     - 50.6 s, 63.6 s, 68.2 s, 56.7 s, 59.6 s, 40.9 s
     - 9edd8f7 (CI), 30706e4, 1a5fd01, 767da4c, ca444e0 (CI), de511a0 (CI)
     - 60 s
   * - one corner deck, tt and ss, sharing 2 cores with ff
     - 18.4 s to 32.1 s
     - the same runs
     -
   * - one corner deck, ff
     - 34.0 s to 52.2 s
     - the same runs
     -
   * - ``drv18_tran`` bench at one corner (``frivet compare --tran``)
     - 48.0 s (tt), 39.4 s (ss), 36.7 s (ff)
     - 30706e4
     - 70 s
   * - ``drv18_tran`` bench with the own solver, alone on 2 cores
     - 50.3 s (tt), the solver 6.1 s of it
     - f9e87e8
     - 70 s
   * - ``drv18_tran`` bench with the own solver, inside CI's sign-off run
     - 89.3 s (tt), 51.2 s (ss), 57.0 s (ff), the solver 27.3 s, 15.5 s and
       14.1 s of them
     - f9e87e8 (CI)
     - 70 s
   * - ``drv18_dc`` bench at one corner (``frivet compare``)
     - 7.1 s (tt), 6.3 s (ss), 6.8 s (ff)
     - 30706e4
     - 20 s
   * - whole CI run (``.ci/run`` on a fresh clone)
     - 417 s, 393 s, 426 s
     - 9edd8f7, ca444e0, de511a0
     - 35 min
   * - whole CI run with the netlist pass, its tests and the polarity fault
     - 675 s, 619 s, ``frivet model`` 63.9 s and 51.6 s of them
     - e6788e9, 1ff3fc6
     - 35 min
   * - whole CI run with the own solver
     - 859 s, ``frivet model`` 70.1 s of it
     - f9e87e8
     - 35 min
   * - whole CI run with drv18 and drv33, other jobs on the other six cores
     - 1481 s, ``make check`` 499 s, sign-off's spec check 378 s and its four
       faults 398 s
     - cc7046f
     - 45 min

9. Results on drv33
-------------------

drv33 is the 3.3 V test buffer, inverting, with an active-low enable and two
clamp diodes on its pad (Test buffers). Its model was built with ``frivet
model tests/cases/drv33.spice`` at commit 4e7a255, from the pin map that the
netlist pass found, into the 3.3 V list. Sign-off's ``drv33_dc`` and
``drv33_tran`` benches judged it in the same tree (``signoff run
signoff/frivet.toml --only spec``), and every figure below is from that run
unless another is named. ``tests/cases/models/drv33.ibs`` is the file that
run wrote, with the correlation in its [Notes].

9.1 Tables and C_comp
~~~~~~~~~~~~~~~~~~~~~

The I-V tables hold the rows below, each column within 1 mV of its sweep
(0.967 to 0.9997 mV at the worst point).

.. list-table::
   :header-rows: 1

   * - Table
     - Rows
     - First row (V)
     - Last row (V)
   * - [Pulldown]
     - 71
     - -4.2
     - 7.8
   * - [Pullup]
     - 65
     - -4.2
     - 7.2
   * - [GND Clamp]
     - 40
     - -4.2
     - 3.6
   * - [POWER Clamp]
     - 45
     - -4.2
     - 3.6

C_comp and the V-t tables' ends are listed below by column. The ramp charge
agreed with C_comp within 1.37 %, and each V-t column holds its raw waveform
within 0.4999 mV.

.. list-table::
   :header-rows: 1

   * - Column
     - C_comp (pF)
     - Ramp charge (pF)
     - [Ramp] rising, 20 to 80 %
     - [Ramp] falling, 20 to 80 %
   * - typ (tt)
     - 0.2019
     - 0.1994
     - 0.4373 V in 219.27 ps
     - 0.6351 V in 396.01 ps
   * - min (ss)
     - 0.2277
     - 0.2246
     - 0.3083 V in 312.21 ps
     - 0.4577 V in 527.57 ps
   * - max (ff)
     - 0.1758
     - 0.1741
     - 0.6019 V in 163.02 ps
     - 0.8313 V in 299.16 ps

The rising tables end at 2.713 ns and the falling ones at 3.864 ns, well
inside their 12 ns runs. The [GND Clamp] current at -1 V (typ) is compared
with a hand calculation from the kit's model cards in
``tests/test_clamp_hand.py``: the clamp diode with its ballast gives
16.32 mA and the pull-down's drain junction 6.21 mA, 22.53 mA in all, against
24.37 mA in the table. A separate ngspice run of the diode and ballast alone
gave 16.319 mA. Most of the 1.84 mA left over flows through the pull-down's
channel in reverse (1.83 mA in ngspice), which the hand calculation leaves
out, and the test holds the table within 15 % of the hand figure.

9.2 Settled levels
~~~~~~~~~~~~~~~~~~

The worst settled level error of each class is listed below in mV, with the
load and state where it lies. The series R and shunt C loads hold the driven
pad at a rail, and their errors round to 0.0000 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Series R
     - Shunt C
     - Pull to rail
   * - tt
     - 0.0000
     - 0.0000
     - 0.6674 (``pull_mid_100``, driving low)
   * - ss
     - 0.0000
     - 0.0000
     - 0.9531 (``pull_over_1k``, driving low)
   * - ff
     - 0.0000
     - 0.0000
     - 0.8803 (``pull_over_1k``, driving low)

9.3 Crossing times, fixture replay and own solver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of the transient comparison are listed below, each timing ratio
with the load, data edge and threshold where it is worst.

.. list-table::
   :header-rows: 1

   * - Corner
     - Series R
     - Shunt C
     - Pull to rail
     - Fixture (mV)
     - Own solver (mV)
   * - tt
     - 0.466 (``series_75``, fall, 50 %)
     - 0.300 (``shunt_3p``, fall, 80 %)
     - 1.257 (``pull_up_150``, fall, 80 %)
     - 0.2468
     - 0.0593
   * - ss
     - 0.499 (``series_75``, fall, 80 %)
     - 0.376 (``shunt_3p``, fall, 80 %)
     - 1.156 (``pull_over_1k``, fall, 80 %)
     - 0.1561
     - 0.0240
   * - ff
     - 0.454 (``series_75``, fall, 50 %)
     - 0.252 (``shunt_15p``, fall, 20 %)
     - 1.434 (``pull_mid_100``, fall, 80 %)
     - 0.3696
     - 0.1411

The series R, shunt C, fixture and solver figures meet their bounds at every
corner, and their locked rows are in sign-off. The pull-to-rail ratio misses
its bound of 1 at every corner, on the falling edge into the pulls that end
inside the rails, where the model's pad arrives 21 to 59 ps early. The worst
ratio of each pull load is listed below. drv18 shows the same miss (section
8.3), which one pair of switching coefficients per edge cannot carry, and it
stands on the pending list as ``miss:drv33_tran_pull_rail``. drv33 makes no
claim of pull-to-rail timing.

.. list-table::
   :header-rows: 1

   * - Load
     - tt
     - ss
     - ff
   * - ``pull_up_150``
     - 1.257
     - 1.074
     - 1.376
   * - ``pull_mid_100``
     - 1.065
     - 0.940
     - 1.434
   * - ``pull_over_1k``
     - 1.088
     - 1.156
     - 1.026
   * - ``pull_down_150``
     - 0.351
     - untimed
     - 0.437

The edges whose settled swing is under half the rail are judged for their
settled levels only. They are listed below with their swing in mV.

.. list-table::
   :header-rows: 1

   * - Load
     - tt
     - ss
     - ff
   * - ``pull_over_50_125pct``
     - 728.5
     - 513.4
     - 960.5
   * - ``pull_under_50_38pct``
     - 52.6
     - 15.2
     - 195.5
   * - ``pull_down_150``
     - timed
     - 1372.4
     - timed

9.4 Clamp fault
~~~~~~~~~~~~~~~

The ``clamp_subtraction_skipped_drv33`` [[fault]] entry builds drv33 with the
clamp subtraction patched out. With the clamp current left in, the pull tables
cannot hold 1 mV within the 100 rows that IBIS allows, and the build stops at
the row selection of [Pulldown] ("more than 100 rows are needed"). A probe
with the row and replay limits lifted needed 122 and 115 rows, and its driven
replay then missed by 2651, 2829 and 2611 mV (driving low, typ, min and max)
against the 1 mV limit. That probe's settled levels are those of section 7.3.

9.5 Perimeter case
~~~~~~~~~~~~~~~~~~

``tests/cases/drv33_perimeter.spice`` places the clamps with a 40 um
perimeter. Its transistor transient into the 3.3 V list stops with 'Timestep
too small' at 383.5 ps at tt and 328.2 ps at ff, and run alone
``pull_down_150`` stops at the same times while the nine other loads run
through. At ss it runs through, with ratios of 0.51 (series R), 0.39 (shunt
C) and 1.20 (pull to rail). The case stands on the pending list as
``miss:drv33_perimeter``.

9.6 Wall times
~~~~~~~~~~~~~~

drv33's wall times on 2 cores (``taskset -c 0,1``) at commit cc7046f, with no
other job on the machine, are listed below against the plan's budgets.

.. list-table::
   :header-rows: 1

   * - Item
     - Measured
     - Budget
   * - ``frivet model tests/cases/drv33.spice``, process wall time, three
       runs of ``bench/model_time.py``
     - 62.2 s, 62.1 s, 62.8 s
     - 60 s
   * - the least time that two cores allow in the same runs (the pass, half
       of the six corner processes and the extraction)
     - 56.3 s, 56.9 s, 57.6 s
     -
   * - the parts of the same runs
     - the pass 8.5 to 9.5 s, sweeps 10.7 to 11.2 s, V-t runs 16.6 to 17.1 s,
       extraction and report 7.1 to 7.5 s
     -
   * - ``drv33_dc`` bench at one corner (``frivet compare``)
     - 11.2 s (tt), 10.5 s (ss), 10.5 s (ff)
     - 20 s
   * - ``drv33_tran`` bench at one corner (``frivet compare --tran``)
     - 87.7 s (tt), 106.0 s (ss), 94.3 s (ff), the own solver 13.9 to 15.6 s
       of them
     - 70 s
   * - ``drv33_tran`` inside CI's sign-off run at the same commit
     - 139.1 s (tt), 140.4 s (ss), 125.2 s (ff)
     - 70 s

The model misses its budget by 2 to 3 s. Two cores cannot build it in 60 s
as the processes stand, since the six corner processes alone take 84 to 87 s
of process time, each loading the kit's models once, and drv33's V-t runs
are its longest. Of the extraction, the three plots of ``report.md`` take
about 4 s. The transient bench misses its budget of 70 s, which was set for
12 ns edges. drv33's edges run for 18 ns, and its transistor process, its
playback process and the own solver share the two cores. Both misses stand on
the pending list. The whole CI run with both cells stays within its budget.


10. Pairs
---------

A netlist with two pads, where PAD_N is the complement of PAD_P in every
enabled vector (section 2.3), is modelled as two legs and the current between
their pads. Each leg is a 3-state [Model] of its own, and the pad-to-pad
current is a Series [Model] joined between the pads by [Series Pin Mapping].
The legs' tables hold no pad-to-pad current, so the model keeps the DC levels
of both pads under a load between them, which two independent single-ended
models do not.

10.1 Bench
~~~~~~~~~~

A pair's corner runs two processes, ``decks/pair.spice`` (I-V sweeps,
admittance and charge check) and ``decks/vt.spice`` (the four paired V-t
runs). The pair deck places the three copies of section 3, and each pad
follows a stack of unit VCVS, PAD_P at v(cm) + v(sp) + v(dd)/2 and PAD_N at
v(cm) + v(sn) - v(dd)/2, so that one circuit gives the three sweeps below.
No single-pad sweep is run.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Source
     - Range
     - Use
   * - Diagonal
     - cm, both pads at one voltage
     - Vcc_ss - 2 Vcc_ff to its top in 5 mV, as a single pad
     - the legs' I-V tables
   * - Differential
     - dd, pads at Vcc/2 plus and minus half of it
     - -3 Vcc_ff to 3 Vcc_ff in 20 mV
     - the Series table
   * - Surface
     - sp inner, sn outer
     - -Vcc_ff to 2 Vcc_ff, 21 by 21 points
     - the residual check only

The differential sweep reaches the largest pad-to-pad voltage of the surface
(5.94 V), so the residual never reads the Series table past its sweep. The
admittance runs and the charge ramp drive both pads on cm, so each pad's
C_comp holds no pad-to-pad charge. The sweeps run with the compatibility
behaviour unset, as in section 3. The plan expected every DC point at ff to
need gmin stepping, 36 to 42 ms a point, and split a corner's sweeps over two
processes. With each point starting from the last, the ff pair deck fell back
to gmin stepping at 40 of its 2369 sweep points with the drawing of commit
e810dc2 and at none with that of commit 3b6d09d, and took 18.4 and 20.1 s
(section 11.5), so one process holds all three sweeps and the V-t runs have
the second. The V-t deck switches both pads together, each into its own copy
of a fixture (both pads to ground, then both to the rail).

10.2 Series table
~~~~~~~~~~~~~~~~~

On the diagonal both pads sit at one voltage, and no current flows between
them, so each leg's sweeps are read there. PAD_N's drive-high sweep is the pin
map's drive-low vector, since PAD_N is the complement. The legs' I-V tables,
clamp split and C_comp then follow sections 4.2 to 4.5 as for one pad.

In the differential sweep each pad current is the leg's current at that pad's
voltage plus the current into the other pad. The Series current from PAD_P to
PAD_N is therefore the pad current less the leg's diagonal current at the same
pad voltage (for PAD_N with the sign turned). Each corner gives six estimates,
three states at two pads, and the table's column is their mean, with its rows
placed by the I-V measure of section 4.4. The legs' diagonal currents and the
table together then predict both pads' currents at every point of the
surface in every state. The worst difference is the residual, and a model
whose residual exceeds 1 % of the largest Series current of its column plus
1 uA is refused, naming the pad, state and both pad voltages. A surface point
outside the table's rows is refused in the same way.

10.3 V-t tables of the legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paired V-t runs hold pad-to-pad current, and an IBIS simulator derives
each [Model]'s switching coefficients from its own tables with no Series term.
Each leg's Ku and Kd are therefore solved from its two fixture runs (section
6) with the current into the other pad, read from the Series table at the
two pads' voltages, taken out of the fixture current. Each leg is then
replayed alone into each fixture with those coefficients and without the
Series element, stepped trapezoidally on the 1 ps grid as the own solver
steps, and the replayed waveforms are written as its V-t tables and give its
[Ramp]. A leg's edge is the data input's edge for PAD_P and the opposite edge
for PAD_N.

10.4 IBIS file
~~~~~~~~~~~~~~

The legs are written as ``CELL_p`` with Polarity Non-Inverting and
``CELL_n`` with Polarity Inverting, and [Diff Pin] names PAD_P's pin with
PAD_N's as the inverting pin, which IBIS makes Inverting in any case. A
reader that drives both pins from one stimulus thus also gets PAD_N right. vdiff is
0 V, as IBIS gives it for output-only pins. Both legs' tables are timed from
the same data-input edge and carry each leg's own delay, so tdelay is 0 in
every column. The Series model ``CELL_series`` holds [Series Current] (the
current from pin 1 to pin 2 against the voltage between them), a C_comp of 0
(the pads' capacitance is in the legs' C_comp) and the rails as its [Voltage
Range], which pyibis-ami requires of every [Model]. [Notes] states how far
a reader that leaves out the Series model misplaces the pads into 100 ohm
between them (75.8, 54.2 and 99.7 mV in the typ, min and max columns).

10.5 Comparison
~~~~~~~~~~~~~~~

The playback places each leg's column on its pad, with Ku and Kd of the leg's
own state, and the Series column as a B-source between the pads. Each
single-ended load of the list is placed on both pads, one copy each, and
``diff_100`` (100 ohm between the pads) is placed between them. Every class
figure is taken over both pads, and ``dc_error_mv_differential`` is the worst
level error of either pad into ``diff_100`` in the driven states, because
pad-to-pad current left in the pull tables moves the low pad several times as
much as the high one. The transient comparison of a pair is not built, and
``frivet compare --tran`` refuses a pair. The pair18 model, played as a
simulator plays it, fails the crossing-time bound into pulls to a rail and, at
ss, into 100 ohm between the pads.

The build also plays the parsed model as a simulator does, each leg driven by
coefficients derived from its own tables and the Series element between the
pads, in the paired fixtures, and lists its difference from the transistor's
paired runs in ``report.md``. The figure is reported and not judged, and
``tests/test_pair_closure.py`` holds the chain on a synthetic pair.

11. Results on pair18
---------------------

pair18 is the 1.8 V pair with a 499 ohm poly resistor between its pads (Test
buffers). Its model was built with ``frivet model tests/cases/pair18.spice``
at commit 3b6d09d, from the pin map that the netlist pass found, and
sign-off's ``pair18_dc`` bench judged it in the same tree (``signoff run
signoff/frivet.toml --only spec``). Every figure below is from that run
unless another is named. ``tests/cases/models/pair18.ibs`` is the file that
run wrote, with the correlation in its [Notes].

11.1 Series table and residual
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Series table holds three rows (-5.94, 0 and 5.94 V), since the resistor
is linear within the row stop. Its slope, the spread of its six estimates and
the residual of the surfaces are listed below.

.. list-table::
   :header-rows: 1

   * - Column
     - 1 / slope (ohm)
     - Spread (uA)
     - Residual (uA)
     - Bound (uA)
   * - typ (tt)
     - 499.34
     - 0.530
     - 0.378
     - 120.0
   * - min (ss)
     - 514.53
     - 0.576
     - 0.394
     - 116.4
   * - max (ff)
     - 490.64
     - 0.436
     - 0.259
     - 122.1

The hand calculation of ``tests/test_series_hand.py`` gives 499.346 ohm at
tt from the kit's resistor model (the body's sheet resistance over its
effective length and width plus the head terms), and an ngspice operating
point of the resistor alone gives the same. Scratch runs of the same
calculation gave 514.525 and 490.638 ohm at ss and ff. The residual stands at 0.3 % of its
bound, the error of reading the diagonal sweep between its 5 mV points.

11.2 Legs
~~~~~~~~~

The legs are equal within the tables' rounding, and C_comp of each is
24.26 fF (tt), 26.85 fF (ss) and 22.26 fF (ff). Each leg replayed alone
lies up to 41.3 mV (tt), 28.1 mV (ss) and 58.7 mV (ff) from the paired
transistor waveform of its pad, the rail fixture's rising edge being the
largest, which is the pad-to-pad current of the paired runs. The parsed
model with its Series element gives the paired runs back within 0.47 mV per
pad at tt and ss and 1.15 mV at ff, and within 0.83, 0.83 and 1.29 mV on
V(PAD_P) - V(PAD_N).

11.3 Settled levels
~~~~~~~~~~~~~~~~~~~

The worst settled level error of each class over both pads is listed below
in mV, with the load, state and pad where it lies.

.. list-table::
   :header-rows: 1

   * - Corner
     - Series R
     - Shunt C
     - Pull to rail
     - Differential
   * - tt
     - 0.629 (``series_33``, driving high, PAD_P)
     - 0.629 (``shunt_3p``, driving high, PAD_P)
     - 0.656 (``pull_down_150``, driving high, PAD_N)
     - 0.110 (driving high, PAD_P)
   * - ss
     - 0.560 (``series_33``, driving high, PAD_P)
     - 0.560 (``shunt_3p``, driving high, PAD_P)
     - 0.680 (``pull_down_150``, driving low, PAD_P)
     - 0.148 (driving low, PAD_P)
   * - ff
     - 0.548 (``series_33``, driving low, PAD_P)
     - 0.548 (``shunt_3p``, driving low, PAD_P)
     - 0.818 (``pull_over_1k``, driving low, PAD_P)
     - 0.529 (driving low, PAD_P)

Into ``diff_100`` the transistors settle PAD_P and PAD_N at 0.8167 and
0.2984 V at tt driving high, and the model within 0.11 mV of both. The
pad-to-pad current is then 6.2 mA through the 100 ohm and 1.04 mA through
the resistor.

11.4 Faults
~~~~~~~~~~~

Pad-to-pad current left in the legs' pull tables, as a sweep of one pad with
the other leg connected measures it, makes PAD_P's pull-down source current
with the pad inside the rails, which the writer refuses. In a copy of commit
e810dc2 with ``tests/faults/differential_current_in_pull_tables.patch``
applied, ``frivet model tests/cases/pair18.spice`` stopped with "the typ
column sources -1.70103m A at 70.0000m V, inside the rails". The
``differential_current_past_the_writer`` fault also removes the writer's
check, and the file is then written as two independent legs with no Series
model. In a copy with that patch, ``frivet model`` and ``frivet compare`` at
each corner gave the figures below in mV, against the 15 mV bound.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential
     - Series R
     - Pull to rail
   * - tt
     - 89.0
     - 23.1
     - 140.7
   * - ss
     - 114.6
     - 36.6
     - 121.7
   * - ff
     - 61.4
     - 14.2
     - 148.8

11.5 Wall times
~~~~~~~~~~~~~~~

pair18's wall times on 2 cores (``taskset -c 0,1``) at commit e810dc2, with
the first drawing, are listed below against the plan's budgets, with the whole
CI run of commit 111454a (``.ci/run`` on a fresh clone, empty HOME). Other
jobs ran ngspice on the other cores of the machine at both times.

.. list-table::
   :header-rows: 1

   * - Item
     - Measured
     - Budget
   * - ``frivet model tests/cases/pair18.spice``
     - 92.4 s
     - 120 s
   * - the parts of the same run
     - the pass 9.5 s, pair decks 14.0 s (tt), 14.8 s (ss) and 18.4 s (ff),
       V-t decks 24.3, 23.9 and 23.7 s, extraction, replay and report 15.9 s
     -
   * - sweep points that fell back to gmin stepping
     - 0 (tt), 0 (ss) and 40 of 2369 (ff) in the pair decks, 1 in the ff
       V-t deck
     -
   * - ``pair18_dc`` bench at one corner (``frivet compare``)
     - 16.4 s (tt), 16.5 s (ss), 17.6 s (ff)
     - 20 s
   * - ``frivet model`` inside CI, drv18, drv33 and pair18
     - 43.7 s, 50.7 s, 75.2 s
     - 60 s, 60 s, 120 s
   * - the same inside CI at commit 424ef94, with the present drawing and no
       other job on the machine
     - 44.3 s, 45.8 s, 74.4 s (pair18's pass 6.7 s, pair decks 10.8 to
       12.7 s, V-t decks 17.5 to 21.8 s, no sweep point stepped)
     - 60 s, 60 s, 120 s
   * - ``pair18_dc`` inside CI's sign-off run at commit 424ef94, from its
       files' times
     - about 6 s (tt), 6 s (ss), 8 s (ff)
     - 20 s
   * - sign-off's spec check in CI, 3 cells at 3 corners
     - 275 s (299 s at commit 424ef94)
     - 14 min
   * - sign-off's six faults in CI
     - 435 s
     - 10 min
   * - the whole CI run
     - 1562 s (26.0 min), 1149 tests passed and 2 strict xfails in 606 s
     - 45 min
