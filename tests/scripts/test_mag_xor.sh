#!/usr/bin/env bash
# .mag re-export check: scripts/verify_mag.sh, mag2gds.tcl and xor_gds.py
#
# The reference GDS of the probe cell is written from xor_probe.mag by
# scripts/mag2gds.tcl at the start of each run, because no GDS is committed.
set -u
cases=tests/cases/mag_xor
work=build/tests/mag_xor
python=${PYTHON_EXE:-python3}
magicrc=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

. tests/scripts/expect_exit.sh

# layout NAME: an empty build folder with mag/ and gds/
layout() {
    mkdir -p "$work/$1/mag" "$work/$1/gds"
    echo "$work/$1"
}

mag2gds() {
    MAG_INPUT=$1 GDS_OUTPUT=$2 timeout 300 \
        magic -dnull -noconsole -rcfile "$magicrc" scripts/mag2gds.tcl </dev/null
}

# reference GDS of the probe cell
reference=$work/xor_probe.gds
expect_exit reference 0 '' mag2gds "$cases/xor_probe.mag" "$reference"

# clean cell
folder=$(layout clean)
cp "$cases/xor_probe.mag" "$folder/mag/"
cp "$reference" "$folder/gds/"
expect_exit clean 0 '^ok +xor_probe +0 of 13 layers differ, 3 texts in A$' \
    bash scripts/verify_mag.sh "$folder"
expect_exit clean_summary 0 '^verify-mag: 1 passed, 0 failed$' cat "$work/clean.out"

# met1 rectangle moved by 5 nm
folder=$(layout moved)
cp "$cases/xor_probe.mag" "$folder/mag/"
"$python" - "$reference" "$folder/gds/xor_probe.gds" <<'EOF'
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
assert layout.dbu == 0.001
met1 = layout.top_cell().shapes(layout.find_layer(db.LayerInfo(68, 20)))
shape = next(iter(met1.each()))
shape.box = shape.box.moved(5, 0)
layout.write(sys.argv[2])
EOF
expect_exit moved 1 '^ +68/20 +area 0\.002300 um2 in \(0, 1\.27; 1\.445, 1\.5\) um$' \
    bash scripts/verify_mag.sh "$folder"
expect_exit moved_xor 1 '^xor_gds: xor_probe: 1 of 13 layers differ, 3 texts in A$' \
    "$python" scripts/xor_gds.py "$reference" "$folder/gds/xor_probe.gds" xor_probe

# moved label
"$python" - "$reference" "$work/moved_label.gds" <<'EOF'
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
labels = layout.top_cell().shapes(layout.find_layer(db.LayerInfo(68, 5)))
shape = next(iter(labels.each()))
shape.text = shape.text.moved(db.Vector(0, 5))
layout.write(sys.argv[2])
EOF
expect_exit moved_label 1 "^68/5 +texts only in A: 'Y' at \(0\.2, 1\.385\); only in B: 'Y' at \(0\.2, 1\.39\)$" \
    "$python" scripts/xor_gds.py "$reference" "$work/moved_label.gds" xor_probe

# missing .mag
folder=$(layout missing_mag)
cp "$cases/xor_probe.mag" "$folder/mag/"
cp "$reference" "$folder/gds/"
cp "$reference" "$folder/gds/lost.gds"
expect_exit missing_mag 1 '^FAIL +lost +no .*/mag/lost\.mag$' bash scripts/verify_mag.sh "$folder"
expect_exit missing_mag_magic 1 '^mag2gds: cannot read .*/absent\.mag$' \
    mag2gds "$work/absent.mag" "$work/absent.gds"
expect_exit missing_mag_output 0 '' test ! -e "$work/absent.gds"

# no .mag at all
folder=$(layout no_mag)
expect_exit no_mag 1 '^verify-mag: FAIL, no \.mag files in ' bash scripts/verify_mag.sh "$folder"

# garbled .mag, a broken rect line and gzip data
folder=$(layout garbled_mag)
sed 's/^rect 0 254 288 300$/rect 0 254 2#8 300/' "$cases/xor_probe.mag" >"$folder/mag/xor_probe.mag"
gzip -c -n "$cases/xor_probe.mag" >"$folder/mag/packed.mag"
cp "$reference" "$folder/gds/xor_probe.gds"
cp "$reference" "$folder/gds/packed.gds"
expect_exit garbled_mag 1 '^FAIL +xor_probe +magic exit 1, mag2gds: load of .* printed: File xor_probe contained format error' \
    bash scripts/verify_mag.sh "$folder"
expect_exit garbled_mag_binary 0 '^FAIL +packed +magic exit 1, mag2gds: .*packed\.mag does not start with the line magic' \
    cat "$work/garbled_mag.out"
mkdir -p "$work/hints"
sed 's/^string MASKHINTS_NSDM .*/& 40/' "$cases/xor_probe.mag" >"$work/hints/xor_probe.mag"
expect_exit garbled_hints 1 '^mag2gds: MASKHINTS_NSDM loaded as \{0 0 288 200\}, file has \{0 0 288 200 40\}$' \
    mag2gds "$work/hints/xor_probe.mag" "$work/hints/xor_probe.gds"

# missing GDS
folder=$(layout missing_gds)
cp "$cases/xor_probe.mag" "$folder/mag/"
expect_exit missing_gds 1 '^FAIL +xor_probe +no .*/gds/xor_probe\.gds$' bash scripts/verify_mag.sh "$folder"
expect_exit missing_gds_xor 2 '^xor_gds: cannot read ' \
    "$python" scripts/xor_gds.py "$reference" "$folder/gds/xor_probe.gds" xor_probe
expect_exit missing_cell_xor 2 '^xor_gds: .* has no cell other$' \
    "$python" scripts/xor_gds.py "$reference" "$reference" other

# ablat cell
folder=$work/ablat
expect_exit ablat_cargo 0 '' cargo build --release -p ablat
expect_exit ablat_build 0 '' target/release/ablat build ab_dfxtp_tspc_1 --out "$folder"
expect_exit ablat_verify 0 '^ok +ab_dfxtp_tspc_1 ' bash scripts/verify_mag.sh "$folder"

echo "test_mag_xor: $passed passed, $failed failed"
[ $failed -eq 0 ]
