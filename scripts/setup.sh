#!/usr/bin/env bash
# scripts/setup.sh OUT -- check that every tool and kit file the build reads
# is here, and record their versions (provenance) in OUT.  The project needs
# nothing beyond what the machine image provides (magic, netgen, klayout,
# ngspice, tclsh 8.6 with tcltest, $PDK_ROOT/sky130A, $FLOW_HOME sky130hs):
# no tcllib, no Python packages.  Anything missing is named, and the build
# stops here rather than half-way.
set -eu
out=$1
missing=()
for t in magic netgen klayout ngspice tclsh make; do
  command -v "$t" >/dev/null 2>&1 || missing+=("tool $t")
done
[ -n "${PDK_ROOT:-}" ] || missing+=("environment PDK_ROOT")
# the library is drawn for sky130A only: another kit name is an error
if [ -n "${PDK:-}" ] && [ "$PDK" != sky130A ]; then
  echo "setup: PDK=$PDK is not supported: ICARY is drawn for sky130A only (set PDK=sky130A or leave it unset)" >&2
  exit 1
fi
[ -n "${FLOW_HOME:-}" ] || missing+=("environment FLOW_HOME")
for f in "${PDK_ROOT:-/x}/sky130A/libs.tech/magic/sky130A.magicrc" \
         "${PDK_ROOT:-/x}/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
         "${PDK_ROOT:-/x}/sky130A/libs.tech/netgen/sky130A_setup.tcl" \
         "${FLOW_HOME:-/x}/platforms/sky130hs/gds/sky130_fd_sc_hs.gds" \
         "${FLOW_HOME:-/x}/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"; do
  [ -f "$f" ] || missing+=("file $f")
done
echo 'package require tcltest 2' | tclsh >/dev/null 2>&1 || missing+=("Tcl package tcltest 2")
if [ ${#missing[@]} -gt 0 ]; then
  printf 'setup: missing %s\n' "${missing[@]}" >&2
  exit 1
fi
mkdir -p "$(dirname "$out")"
{
  echo "ICARY build provenance"
  echo "git $(git rev-parse --short HEAD 2>/dev/null || echo none)"
  echo "magic $(magic --version 2>/dev/null | head -1)"
  echo "netgen $(echo 'quit' | netgen -batch 2>/dev/null | grep -m1 -o 'Netgen [0-9.]*' || echo '?')"
  echo "klayout $(klayout -v 2>/dev/null)"
  echo "ngspice $(ngspice -v 2>/dev/null | grep -m1 -o 'ngspice-[0-9]*' || echo '?')"
  echo "tcl $(echo 'puts [info patchlevel]' | tclsh)"
  echo "pdk $PDK_ROOT/sky130A $(cat "$PDK_ROOT/sky130A/SOURCES" 2>/dev/null | tr '\n' ' ' | cut -c1-120)"
  echo "flow $FLOW_HOME"
} > "$out.tmp"
mv "$out.tmp" "$out"
cat "$out"
