#!/bin/sh
# usage: layout/check_cell.sh CELL SCHEMATIC...
set -eu

cell=$1
shift
out=build/layout
mkdir -p $out
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
setup=layout/lvs_setup.tcl
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
rm -f $out/$cell.gds $out/$cell.spice $out/${cell}_lvs.out $out/${cell}_klayout.lyrdb

# MAGIC
CELL=$cell magic -dnull -noconsole -rcfile $magicrc layout/check_cell.tcl < /dev/null > $out/${cell}_magic.log 2>&1
magic_errors=$(sed -n "s/^$cell Magic DRC errors: \([0-9]*\)\$/\1/p" $out/${cell}_magic.log)
size=$(sed -n "s/^$cell: \([0-9.]* x [0-9.]* um\)\$/\1/p" $out/${cell}_magic.log)
if [ -z "$magic_errors" ] || [ ! -s $out/$cell.gds ] || [ ! -s $out/$cell.spice ]; then
    echo "$cell: Magic did not finish, see $out/${cell}_magic.log"
    exit 1
fi

# LVS
# The schematics' ideal wire loads (C elements) have no layout; netgen
# flattens the subcircuits of the later schematics itself.
awk '!/^C[0-9]+ /' "$@" > $out/${cell}_schematic.spice
netgen -batch lvs "$out/$cell.spice $cell" "$out/${cell}_schematic.spice $cell" \
    $setup $out/${cell}_lvs.out > $out/${cell}_netgen.log 2>&1
if grep -q "^Final result: Circuits match uniquely\.$" $out/${cell}_lvs.out \
   && ! grep -qi "property errors" $out/${cell}_lvs.out; then
    lvs=match
else
    lvs=mismatch
fi

# KLAYOUT
klayout -b -r $deck -rd input=$PWD/$out/$cell.gds -rd top_cell=$cell \
    -rd report=$PWD/$out/${cell}_klayout.lyrdb -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 \
    > $out/${cell}_klayout.log 2>&1
if ! grep -q "</report-database>" $out/${cell}_klayout.lyrdb 2>/dev/null; then
    echo "$cell: KLayout wrote no report, see $out/${cell}_klayout.log"
    exit 1
fi
klayout_errors=$(grep -c "<item>" $out/${cell}_klayout.lyrdb || true)

echo "$cell size: $size"
echo "$cell Magic DRC (drc(full)) errors: $magic_errors"
echo "$cell KLayout DRC (sky130A_mr, feol beol offgrid) errors: $klayout_errors"
echo "$cell netgen LVS: $lvs"
[ "$magic_errors" = 0 ] && [ "$klayout_errors" = 0 ] && [ "$lvs" = match ]
