# a recipe that fails must make make fail and leave no layout behind
set -u
out=build/test/gds
rm -rf "$out"
mkdir -p "$out"
source tests/check.sh

build() {
    make -s RECIPE_DIR=tests/cases GDS_DIR=$out "$out/$1.gds" > build/test/make_$1.out 2>&1
}

check "good recipe builds" "build small_pair && test -s $out/small_pair.gds"

# an old layout from before the recipe changed, as a fault patch leaves it
echo stale > $out/bad_recipe.gds
touch -d '2000-01-01' $out/bad_recipe.gds
check "bad kit makes make fail" "! build bad_recipe"
check "bad kit leaves no layout" "test ! -e $out/bad_recipe.gds"
check "bad kit is named" "grep -q nokit build/test/make_bad_recipe.out"

echo stale > $out/garbled_recipe.gds
touch -d '2000-01-01' $out/garbled_recipe.gds
check "garbled recipe makes make fail" "! build garbled_recipe"
check "garbled recipe leaves no layout" "test ! -e $out/garbled_recipe.gds"

check "missing recipe makes make fail" "! build no_such_recipe"
check "earlier layout kept" "test -s $out/small_pair.gds"

# a recipe must return the cell its layout is named after
check "other cell makes make fail" "! build other_cell"
check "other cell leaves no layout" "test ! -e $out/other_cell.gds"
check "other cell is named" \
    "grep -q \"recipe tests/cases/other_cell.tcl returned the cell amp_pair, not other_cell\" build/test/make_other_cell.out"

check "exit in a recipe makes make fail" "! build exit_recipe"
check "exit in a recipe leaves no layout" "test ! -e $out/exit_recipe.gds"
check "exit in a recipe is named" \
    "grep -q \"recipe tests/cases/exit_recipe.tcl called exit\" build/test/make_exit_recipe.out"

# an empty or wrong PDK_ROOT is named, and the earlier layout is kept
rm -f $out/small_pair.gds
build small_pair
for kit_root in "" "$out/nokit"; do
    label=${kit_root:-empty}
    label=${label##*/}
    make -s PDK_ROOT="$kit_root" RECIPE_DIR=tests/cases GDS_DIR=$out -W tests/cases/small_pair.tcl \
        "$out/small_pair.gds" > build/test/make_pdk_$label.out 2>&1
    status=$?
    check "PDK_ROOT $label makes make fail" "test $status -ne 0"
    check "PDK_ROOT $label is named" "grep -q \"PDK_ROOT '$kit_root' holds no ihp-sg13g2\" build/test/make_pdk_$label.out"
    check "PDK_ROOT $label keeps the earlier layout" "test -s $out/small_pair.gds"
done

# magic started without the kit's start-up file
SPEVRA_RECIPE=tests/cases/small_pair.tcl SPEVRA_GDS=$out/no_tech.gds PDK_ROOT=$out/nokit \
    magic -dnull -noconsole -rcfile /dev/null gen/run.tcl > build/test/run_no_tech.out 2>&1
status=$?
check "no kit in magic makes the wrapper fail" "test $status -ne 0"
check "no kit in magic names PDK_ROOT" \
    "grep -q \"magic has technology 'minimum' loaded, not ihp-sg13g2 (PDK_ROOT is '$out/nokit')\" build/test/run_no_tech.out"
check "no kit in magic leaves no layout" "test ! -e $out/no_tech.gds"

finish
