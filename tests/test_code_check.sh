# the code pin check of the benches: a row's code reaches the pins, and a
# pin that does not hold it stops the run
set -u
folder=build/test/code_check
root=$(pwd)
rm -rf "$folder"
mkdir -p "$folder/home"
source tests/check.sh
printf 'set num_threads=1\n' > "$folder/.spiceinit"

# a deck laid out as signoff writes a row: the row's parameters ahead of
# the bench, the bench's own default, then the row's parameters again
deck() {
    local name=$1 row_code=$2 extra=$3
    cat > "$folder/$name.spice" <<DECK
* code check, row code $row_code
.param vdd=3.3
.param code=$row_code
vsupply vdd 0 pwl(0 0 1u {vdd})
.param code=8
.include $root/bench/code_register.spice
$extra
.control
tran 1u 20u
.include $root/bench/code_check.spice
echo reached the end
.endc
.param code=$row_code
.end
DECK
}

run() {
    (cd "$folder" && HOME="$root/$folder/home" ngspice -b "$1.spice" > "$1.log" 2>&1)
}

for code in 0 8 15 5; do
    deck "row_$code" "$code" ""
    check "row at code $code runs" "run row_$code"
    check "row at code $code holds code $code on its pins" \
        "grep -q 'code pins hold code $code\$' $folder/row_$code.log && grep -q 'reached the end' $folder/row_$code.log"
done

# code0 held at 0 V while the row asks for code 1
sed 's/^bcode_pin0 code0 0 v=v(code_level0)\*v(vdd)$/bcode_pin0 code0 0 v=0/' bench/code_register.spice \
    > "$folder/register_stuck.spice"
deck stuck_low 1 ""
sed -i "s|^.include $root/bench/code_register.spice$|.include $root/$folder/register_stuck.spice|" "$folder/stuck_low.spice"
check "pin stuck low fails the run" "! run stuck_low"
check "pin stuck low is named" "grep -q 'the code pins do not hold code 1' $folder/stuck_low.log"
check "pin stuck low stops before the end" "! grep -q 'reached the end' $folder/stuck_low.log"

# a pin 15 mV off its level, just past the 10 mV that the check allows,
# and one 5 mV off, inside it
cat > "$folder/pin_offset.spice" <<DECK
* code check with code3 driven off its level
.param vdd=3.3
.param code=8
vsupply vdd 0 pwl(0 0 1u {vdd})
.include $root/build/test/code_check/register_offset.spice
.control
tran 1u 20u
.include $root/bench/code_check.spice
echo reached the end
.endc
.end
DECK
for offset in 0.015 0.005; do
    sed "s/^bcode_pin3 code3 0 v=v(code_level3)\*v(vdd)$/bcode_pin3 code3 0 v=v(code_level3)*v(vdd) - $offset/" \
        bench/code_register.spice > "$folder/register_offset.spice"
    cp "$folder/pin_offset.spice" "$folder/pin_offset_$offset.spice"
    if [ "$offset" = 0.015 ]; then
        check "code3 15 mV low fails the run" "! run pin_offset_$offset"
    else
        check "code3 5 mV low passes" "run pin_offset_$offset && grep -q 'code pins hold code 8' $folder/pin_offset_$offset.log"
    fi
done

# a deck with no supply node can't be checked
cat > "$folder/no_supply.spice" <<DECK
* code check without a supply node
.param vdd=3.3
.param code=0
.include $root/bench/code_register.spice
vkeep vdd_other 0 3.3
.control
tran 1u 20u
.include $root/bench/code_check.spice
echo reached the end
.endc
.end
DECK
# ngspice goes on after a failed transient, but any error voids a run under signoff
run no_supply
check "no supply node gives an ngspice error" "grep -q '^Error' $folder/no_supply.log"

finish
