* frivet V-t circuit ${CELL} ${CORNER}
* ------------------------------------------------------------------------------
* vt.spice    switching copies into the reference fixtures, one corner
* ------------------------------------------------------------------------------
* Sourced by corner.spice after its sweeps. In the corner circuit itself these
* copies would be solved again at every point of the I-V sweep, which at ff
* costs more than loading the models a second time.

.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" ${PROCESS}
.include "${NETLIST}"
.temp ${TEMP}
${OPTIONS}

* ---- Supplies -----------------------------------------------------------------
Vrail    rail  0  ${RAIL}

${COPIES}
.end
