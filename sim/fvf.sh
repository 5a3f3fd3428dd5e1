#!/bin/sh
# fvf: open both FVF loops of the core at the shunt gates, then run sim/fvf.spice
set -e
root=$(pwd)
cd "$SIGNOFF_DIR"

# The core ties the M7 and M10 gates to node Y. The cut moves them to g7_1 and g7_2 and brings
# both sides out as ports of a renamed copy, twisq_squarer_open. In the extracted core the gates
# are those of the pfet fingers on y1 and y2, and in the schematic the G7 ports of the halves.
sed -E '/^\.subckt twisq_squarer /,/^\.ends twisq_squarer$/ {
  s/^\.subckt twisq_squarer (.*)$/.subckt twisq_squarer_open \1 y1 g7_1 y2 g7_2/
  s/^\.ends twisq_squarer$/.ends twisq_squarer_open/
  s/^(X[^ ]* [^ ]* )y([12])( [^ ]* [^ ]* sky130_fd_pr__pfet_01v8 )/\1g7_\2\3/I
  s/^(X[^ ]*( [^ ]*){7} )y([12]) y[12] twisq_squarer_half/\1y\3 g7_\3 twisq_squarer_half/I
}' "$SIGNOFF_NETLIST" > open.spice

# both loops must be cut, and no shunt gate may be left on node Y
sed -n '/^\.subckt twisq_squarer_open /,/^\.ends twisq_squarer_open$/p' open.spice | grep -v '^\.subckt' > core.spice || true
if ! [ -s core.spice ]; then
  echo "fvf: no twisq_squarer in $SIGNOFF_NETLIST" >&2
  exit 1
fi
if ! grep -q ' g7_1 ' core.spice || ! grep -q ' g7_2 ' core.spice \
  || grep -Eiq ' y[12] [^ ]* [^ ]* sky130_fd_pr__pfet_01v8 | y[12] y[12] twisq_squarer_half' core.spice; then
  echo "fvf: the shunt gates of twisq_squarer were not all cut" >&2
  exit 1
fi

{
  echo "fvf: FVF loop gain at $SIGNOFF_CORNER"
  echo ".include $SIGNOFF_HEADER"
  echo ".include open.spice"
  tail -n +2 "$root/sim/fvf.spice" | sed "s|\$ROOT|$root|g"
} > run.sp
ngspice -b run.sp > run.log 2>&1 || { cat run.log; exit 1; }
grep -q 'pm_deg = ' run.log || { cat run.log; exit 1; }
grep -E '^[a-z0-9_]+ = ' run.log
