#!/bin/sh
set -eu

if [ $# -ne 2 ]; then
  echo "usage: $0 CELL.sch OUTPUT.spice" >&2
  exit 2
fi
if [ ! -f "${PDK_ROOT:-}/ihp-sg13g2/libs.tech/xschem/xschemrc" ]; then
  echo "netlist.sh: PDK_ROOT must point at the directory holding ihp-sg13g2" >&2
  exit 1
fi

# ABSOLUTE PATHS
here=$(cd "$(dirname "$0")" && pwd)
cell=$(basename "$1" .sch)
schematic=$(cd "$(dirname "$1")" && pwd)/$cell.sch
mkdir -p "$(dirname "$2")"
output=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
rm -f "$output"

# PRIVATE HOME
# xschem keeps its state in HOME/.xschem and has been seen to exit 1 without a
# netlist when it must create that folder, so each run brings its own.
work=$(mktemp -d "$output.XXXXXX")
trap 'rm -rf "$work"' EXIT
trap 'exit 1' HUP INT TERM
mkdir "$work/.xschem"

# NETLIST
# Undo stays in memory so that parallel runs share no undo files.
if ! (cd "$work" && env HOME="$work" PWD="$work" xschem -n -s -q -x \
    --rcfile "$here/xschemrc" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$work" -N "$cell.spice" -l "$work/xschem.log" "$schematic" \
    >"$work/xschem.out" 2>&1); then
  cat "$work"/xschem.* >&2
  echo "netlist.sh: xschem failed on $schematic" >&2
  exit 1
fi

# CHECK
# xschem still writes a netlist when a symbol is not found, leaving a comment
# in place of the device, so such a comment fails the run as well. A symbol
# whose schematic is not found gets an empty .subckt, which fails it too.
missing_schematics() {
  sed -n 's/^\*\* sch_path: //p' "$1" | while IFS= read -r path; do
    [ -f "$path" ] || printf ' %s' "$path"
  done
}

netlist=$work/$cell.spice
problem=
if ! grep -Eq "^\.subckt $cell [^ ]" "$netlist" 2>/dev/null; then
  problem="no .subckt $cell line with ports"
elif ! grep -q "^\.ends" "$netlist"; then
  problem="no .ends line"
elif grep -q "IS MISSING" "$netlist"; then
  problem="missing symbols: $(grep "IS MISSING" "$netlist" | tr -s ' ' | tr '\n' ' ')"
elif [ -n "$(missing_schematics "$netlist")" ]; then
  problem="no schematic for a subcircuit, which xschem writes empty:$(missing_schematics "$netlist")"
fi
if [ -n "$problem" ]; then
  cat "$work"/xschem.* >&2
  echo "netlist.sh: $schematic: $problem" >&2
  exit 1
fi
mv "$netlist" "$output"
