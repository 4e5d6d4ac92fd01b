ACTIS arc deck @CELL@ @NETLIST@ @STATE@
* Input @PIN@ rises at t1 and falls at t2; the side inputs are held at the state's levels.

.lib "@MODEL@" @PROCESS@
.include "@NETLIST_FILE@"

.param vdd=1.8 tfullrise=10p tfullfall=10p t1=20p t2=1n tstop=2n cload=1f

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
vin @PIN_NODE@ 0 pwl(0 0 {t1} 0 {t1+tfullrise} {vdd} {t2} {vdd} {t2+tfullfall} 0)
@SIDE_SOURCES@
xdut @PORTS@ @CELL@
cload @OUT_NODE@ 0 {cload}
btemper temper 0 v=temper

.control
set num_threads=1
@POINTS@
.endc
.end
