#!/bin/sh
# Threshold of pfet_01v8_hvt and nfet_01v8 at -40 and 25 C by the constant-current rule, which
# sets the plan reader's supply floor
set -eu
pdk="${PDK_ROOT:?PDK_ROOT is not set}/${PDK:-sky130A}"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Diode-connected devices of inv_1's size (W 1.0 um, L 0.15 um) at 100 nA x W/L
cat > "$work/threshold.sp" <<DECK
* Gate voltage of each device at 100 nA x W/L
.lib "$pdk/libs.tech/combined/sky130.lib.spice" tt
vp s 0 1.8
xp d d s s sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
ip d 0 dc 666.667n
xn g g 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
in 0 g dc 666.667n
.control
foreach t -40 25
  option temp = \$t
  op
  let vtp = v(s) - v(d)
  echo "temperature \$t C: pfet_01v8_hvt \$&vtp V, nfet_01v8 \$&v(g) V"
end
.endc
.end
DECK
ngspice -b "$work/threshold.sp" 2>&1 | grep '^temperature'
