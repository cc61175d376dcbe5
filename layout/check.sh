#!/bin/sh
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
KIT=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
MAGICRC=$KIT/libs.tech/magic/ihp-sg13g2.magicrc
DECKS=$KIT/libs.tech/klayout/tech/drc
STDCELLS=$KIT/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
OUT=${OUT:-$ROOT/build/work/layout/check}
CELL=${CELL:-kb_opamp}
SCHEMATIC=${SCHEMATIC:-$ROOT/build/xschem/$CELL.spice}

rm -rf "$OUT"
mkdir -p "$OUT/extract"
cp "$ROOT/layout/$CELL.mag" "$OUT/"
cd "$OUT"

magic_run() {
  magic -dnull -noconsole -rcfile "$MAGICRC" "$1" > "$2" 2>&1
  grep -q "^MAGIC FINISHED" "$2" || { echo "magic stopped early, see $PWD/$2"; exit 1; }
}

# GDS FROM MAGIC
cat > gds.tcl <<EOF
crashbackups stop
drc off
load $CELL
gds write $CELL.gds
puts "MAGIC FINISHED"
quit -noprompt
EOF
magic_run gds.tcl gds.log

# LVS AND CAPACITANCE NETLISTS
# Extracted from the GDS, because Magic recognises the kit's resistors only where EXTBlock is drawn.
cd extract
cat > extract.tcl <<EOF
crashbackups stop
drc off
gds read ../$CELL.gds
load $CELL
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice -o ../${CELL}_lvs.spice
ext2spice cthresh 0
ext2spice -o ../${CELL}_pex.spice
puts "MAGIC FINISHED"
quit -noprompt
EOF
magic_run extract.tcl extract.log
cd ..
[ "${ONLY:-}" = extract ] && { echo "extracted = $OUT/${CELL}_pex.spice"; exit 0; }

# DRC WITH THE KIT'S KLAYOUT DECKS, ONE THREAD EACH
klayout -b -r "$DECKS/ihp-sg13g2.drc" -rd input="$OUT/$CELL.gds" -rd topcell=$CELL \
  -rd report="$OUT/drc_main.lyrdb" -rd run_mode=flat -rd thr=1 -rd no_recommended=false > drc_main.log 2>&1
klayout -b -r "$DECKS/rule_decks/sg13g2_maximal.drc" -rd input="$OUT/$CELL.gds" -rd topcell=$CELL \
  -rd report="$OUT/drc_extra.lyrdb" -rd run_mode=flat -rd thr=1 > drc_extra.log 2>&1
grep -q "completed" drc_main.log || { echo "main DRC deck did not finish, see $OUT/drc_main.log"; exit 1; }
grep -q "completed" drc_extra.log || { echo "extra DRC deck did not finish, see $OUT/drc_extra.log"; exit 1; }
drc_errors=$(cat drc_main.lyrdb drc_extra.lyrdb | grep -c "<item>" || true)

# LVS WITH NETGEN
# Dummies (gate, drain and source on one net) are dropped from the layout netlist first.
awk '!(/^X/ && $2 == $3 && $3 == $4 && $6 ~ /^sg13_lv_/)' ${CELL}_lvs.spice > ${CELL}_lvs_nodummy.spice
cat "$STDCELLS" "$SCHEMATIC" > schematic.spice
netgen -batch lvs "${CELL}_lvs_nodummy.spice $CELL" "schematic.spice $CELL" \
  "$KIT/libs.tech/netgen/ihp-sg13g2_setup.tcl" lvs.report > lvs.log 2>&1 || true
if grep -q "^Final result: Circuits match uniquely" lvs.report; then
  lvs=match
else
  lvs=mismatch
fi

echo "drc_errors = $drc_errors"
echo "lvs = $lvs"
echo "extracted = $OUT/${CELL}_pex.spice"
[ "$drc_errors" -eq 0 ] && [ "$lvs" = match ]
