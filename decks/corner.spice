* frivet corner deck ${CELL} ${CORNER}
* ------------------------------------------------------------------------------
* corner.spice    I-V sweeps, admittance and charge check of one corner
* ------------------------------------------------------------------------------

.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" ${PROCESS}
.include "${NETLIST}"
.temp ${TEMP}
${OPTIONS}

* ---- Supplies -----------------------------------------------------------------
Vrail    rail  0  ${RAIL}

* ---- Pad drive ----------------------------------------------------------------
* One swept source drives the pads of the three copies through unit VCVS, so one
* DC sweep gives all three states. The ramp is the charge check's stimulus.
Vsweep   sweep 0  DC 0 AC 1 PWL(0 0 1n 0 11n ${RAIL} 12n ${RAIL})

${DUTS}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ---- I-V sweeps ---------------------------------------------------------------
* Under ngbehavior=hsa ngspice solves every sweep point from the junction
* initial values, and a cold start that fails falls back to gmin stepping at
* that point. The sweep therefore runs with the behaviour unset, so each point
* starts from the last. ngspice reads the behaviour only when it reads a file,
* hence the one-line script. The circuit stays as parsed under hsa. An init
* file that sets no behaviour leaves both steps out.
if $$?ngbehavior
  set frivet_behaviour = $$ngbehavior
  unset ngbehavior
  source ${BEHAVIOUR_SCRIPT}
end
dc Vsweep ${SWEEP_START} ${SWEEP_STOP} ${SWEEP_STEP}
if $$?frivet_behaviour
  set ngbehavior = $$frivet_behaviour
  source ${BEHAVIOUR_SCRIPT}
end
wrdata iv.txt i(vm_low) i(vm_high) i(vm_hiz)

* ---- Admittance ---------------------------------------------------------------
${AC_RUNS}

* ---- Charge check -------------------------------------------------------------
tran 10p 12n 0 10p
wrdata ramp.txt v(pad_hiz) i(vm_hiz)

echo ${STAMP}
echo frivet corner deck done
.endc
.end
