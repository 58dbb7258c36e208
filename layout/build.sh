#!/bin/sh
# ==============================================================================
# build.sh  Draw lna_core and tune_bank and write their GDS
# ==============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/layout"
gds="$root/build/gds"
mkdir -p "$work" "$gds"

# ------------------------------------------------------------------------------
# Magic, in batch
# ------------------------------------------------------------------------------
cd "$work"
BALSA_GDS_DIR="$gds" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$root/layout/balsa_cells.tcl" > magic.log 2>&1 < /dev/null
for cell in lna_core tune_bank; do
    grep -q "^CELL $cell " magic.log || { echo "build.sh: Magic did not finish $cell (see $work/magic.log)" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# EXTBlock on rppd
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), which the kit's decks need to
# see the resistor, so it is added over the poly body and its contact heads.
"${PYTHON_EXE:-python3}" - "$gds/lna_core.gds" "$gds/tune_bank.gds" <<'PY'
import sys
import klayout.db as db

EXTBLOCK_GROW_UM = 0.2
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    block = layout.layer(111, 0)
    grow = round(EXTBLOCK_GROW_UM / layout.dbu)
    for cell in layout.each_cell():
        if cell.name.startswith("rppd_"):
            cell.shapes(block).insert(db.Region(cell.shapes(poly)).bbox().enlarged(grow, grow))
    layout.write(path)
PY
