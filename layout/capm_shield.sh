#!/bin/sh
# Stand-in for one fault of the kit's Magic deck: it orders the MIM plane
# (capm) above metal5, so a unit's top-plate metal4 extracts as coupled to
# its bottom-plate metal3 through the capm plate that lies between them.
# This script extracts the drawn front end twice, with the kit's deck and
# with a run-time copy whose plane order puts capm between metal3 and metal4,
# and writes signoff's extraction with the couplings between the front end's
# pins (where every MIM unit's plates lie) scaled to the second.
# Outputs in build/capm_shield/; benches/capm_shield.toml simulates them.
set -eu
root=$(pwd)
out=build/capm_shield
tech=$PDK_ROOT/sky130A/libs.tech/magic
mkdir -p $out/kit $out/shield
signoff extract signoff/frontend.toml frontend --to $out/signoff >$out/signoff.log 2>&1 || {
    cat $out/signoff.log; exit 1; }
python3 layout/capm_shield.py plane-order $tech/sky130A.tech $out/shield/sky130A.tech
sed "s#^tech load .*#tech load $root/$out/shield/sky130A.tech#" $tech/sky130A.magicrc >$out/shield/magicrc
grep -q "^tech load $root/$out/shield/sky130A.tech" $out/shield/magicrc || {
    echo "capm_shield: the kit's magicrc has no tech load line to redirect"; exit 1; }
for deck in kit shield; do
    rc=$tech/sky130A.magicrc
    [ $deck = shield ] && rc=$out/shield/magicrc
    GDS=$root/build/layout/frontend.gds CELL=frontend OUT=$root/$out/$deck/frontend.spice \
        magic -dnull -noconsole -rcfile $rc layout/capm_shield.tcl </dev/null >$out/$deck/magic.log 2>&1
    [ -s $out/$deck/frontend.spice ] || { echo "capm_shield: no $deck extraction, see $out/$deck/magic.log"; exit 1; }
done
python3 layout/capm_shield.py scale $out/kit/frontend.spice $out/shield/frontend.spice \
    $out/signoff/frontend.spice $out/frontend.spice
