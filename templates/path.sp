ACTIS path deck @LIBRARY@ @NETLIST@
* The mapped adder_mux at transistor level. Every path alters the input sources, the supply and
* the temperature itself and never calls reset, because reset re-reads the circuit and drops an
* earlier option temp and alter.

@MODELS@
@INCLUDES@

vvpwr vpwr 0 @VDD@
vvgnd vgnd 0 0
@INPUT_SOURCES@
@INSTANCES@
@LOADS@
btemper temper 0 v=temper

.control
set num_threads=1
@PATHS@
.endc
.end
