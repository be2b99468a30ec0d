* frivet V-t deck ${CELL} ${CORNER}
* ------------------------------------------------------------------------------
* vt.spice    switching copies into the reference fixtures, one corner
* ------------------------------------------------------------------------------
* A process of its own. In the corner circuit these copies would be solved
* again at every point of the I-V sweep, and a circuit sourced into the corner
* deck loads the models three times as slowly as a fresh process.

.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" ${PROCESS}
.include "${NETLIST}"
.temp ${TEMP}
${OPTIONS}

* ---- Supplies -----------------------------------------------------------------
Vrail    rail  0  ${RAIL}

${COPIES}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran ${VT_STEP} ${VT_STOP} 0 ${VT_STEP}
wrdata vt.txt ${VT_VECTORS}
echo ${STAMP}
echo frivet V-t deck done
.endc
.end
