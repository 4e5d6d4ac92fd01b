ACTIS arc deck @CELL@ @NETLIST@ @STATE@
* Input @PIN@ ramps from vstart to vend at t1, from its DC operating point; the side inputs hold the state's levels.

.lib "@MODEL@" @PROCESS@
.include "@NETLIST_FILE@"

.param vdd=1.8 vstart=0 vend=1.8 tfull=10p t1=20p cload=1f

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
vin @PIN_NODE@ 0 pwl(0 {vstart} {t1} {vstart} {t1+tfull} {vend})
@SIDE_SOURCES@
xdut @PORTS@ @CELL@
cload @OUT_NODE@ 0 {cload}
btemper temper 0 v=temper

.control
set num_threads=1
@POINTS@
.endc
.end
