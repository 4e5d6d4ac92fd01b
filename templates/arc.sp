ACTIS arc deck @CELL@ @NETLIST@ @STATE@
* Input @PIN@ ramps at t1 from its DC operating point while the side inputs hold the state's levels.
* Every point alters the ramp, load, supplies and temperature itself and never calls reset,
* because reset re-reads the circuit and drops an earlier option temp and alter.

@MODELS@
.include "@NETLIST_FILE@"

vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
vin @PIN_NODE@ 0 pwl(0 0 20p 0 30p 1.8)
@SIDE_SOURCES@
xdut @PORTS@ @CELL@
cload @OUT_NODE@ 0 1f
@OUTPUT_ELEMENTS@
btemper temper 0 v=temper

.control
set num_threads=1
@POINTS@
.endc
.end
