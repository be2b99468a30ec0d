* frivet netlist pass ${CELL}
* ------------------------------------------------------------------------------
* pins.spice    pad currents of every input combination at half the rail
* ------------------------------------------------------------------------------

.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" ${PROCESS}
.include "${NETLIST}"
.temp ${TEMP}
${OPTIONS}

* ---- Supplies -----------------------------------------------------------------
Vrail    rail  0  ${RAIL}

* ---- Copies -------------------------------------------------------------------
* One copy per input combination, its inputs tied to the rail or to ground and
* each pad held at half the rail, so one operating point gives the whole table.
${COPIES}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
wrdata pins.txt ${VECTORS}
echo frivet netlist pass done
.endc
.end
