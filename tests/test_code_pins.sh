# code pin levels from the XSPICE register at DC and from d_cosim in a transient
set -u
out=build/test/code_pins
root=$(pwd)
rm -rf "$out"
mkdir -p "$out/home" "$out/no_root"
source tests/check.sh
vdd=3.3

# one thread and an empty home; an error line in the log fails the run, as under signoff
printf 'set num_threads=1\n' > "$out/.spiceinit"
errors='^\s*(Error|ERROR|Fatal|FATAL)\b|error:|MIF-ERROR|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Unable to open|Undefined parameter|Message: .*(failed to|cannot open)'
spice() {
    (cd "$out" && HOME="$root/$out/home" OMP_NUM_THREADS=1 ngspice -b "$1.spice" > "$1.log" 2>&1) \
        && ! grep -qE "$errors" "$out/$1.log"
}

# the last number printed as 'NAME = number' in a log
value() {
    awk -v name="$1" '$1 == name && $2 == "=" {found = $3} END {print found}' "$out/$2.log" \
        | grep -E '^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'
}

near() {
    [[ $1 =~ ^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] || return 1
    awk -v got="$1" -v want="$2" 'BEGIN {exit !(got - want <= 0.001 && want - got <= 0.001)}'
}

# pins of one code against its bits written out msb first
pins_match() {
    local log=$1 prefix=$2 bits=$3 supply=$4 k got
    for k in 3 2 1 0; do
        got=$(value "${prefix}_pin$k" "$log") || return 1
        near "$got" "$(awk -v bit="${bits:$((3 - k)):1}" -v supply="$supply" 'BEGIN {print bit * supply}')" || return 1
    done
}

# the includes as signoff reads them, with the project root in place of $ROOT
for include in code_register code_cosim; do
    sed "s|\$ROOT|$root|g" "bench/$include.spice" > "$out/$include.spice"
done
sed "s|\$ROOT|$root/$out/no_root|g" bench/code_cosim.spice > "$out/code_cosim_no_root.spice"

# library
# make finds nothing to do for a file, or for the folder rtl, that it has no rule for,
# so the library must be newer than the start of the build
touch "$out/build_start"
check "rtl builds" "make -s -B rtl > $out/make_rtl.out 2>&1 && test build/rtl/tune_code.so -nt $out/build_start"
mkdir -p "$out/so"
echo stale > "$out/so/code_garbled.so"
touch -d '2000-01-01' "$out/so/code_garbled.so"
check "garbled rtl makes make fail" "! make -s RTL_DIR=tests/cases SO_DIR=$out/so $out/so/code_garbled.so > $out/make_garbled.out 2>&1"
check "garbled rtl leaves no library" "test ! -e $out/so/code_garbled.so"
check "garbled rtl is named" "grep -q shadow $out/make_garbled.out"

# register at dc
declare -A bits_of=([0]=0000 [1]=0001 [5]=0101 [8]=1000 [10]=1010 [15]=1111)
{
    echo "* code pins at dc"
    echo ".include code_register.spice"
    echo ".param vdd=$vdd"
    echo "vsupply vdd 0 {vdd}"
    echo ".param code=0"
    echo ".control"
    for code in 0 1 5 8 10 15; do
        if [ "$code" -ne 0 ]; then
            echo "alterparam code=$code"
            echo "reset"
        fi
        echo "op"
        for k in 0 1 2 3; do
            echo "let code${code}_pin$k = v(code$k)"
            echo "print code${code}_pin$k"
        done
    done
    echo ".endc"
    echo ".end"
} > "$out/register_op.spice"
check "register op runs" "spice register_op"
for code in 0 1 5 8 10 15; do
    check "register code $code pins ${bits_of[$code]}" "pins_match register_op code$code ${bits_of[$code]} $vdd"
done
check "register code 8 is code3 at 3.3 V, others at 0 V" \
    "near \"\$(value code8_pin3 register_op)\" 3.3 && near \"\$(value code8_pin2 register_op)\" 0 && near \"\$(value code8_pin1 register_op)\" 0 && near \"\$(value code8_pin0 register_op)\" 0"

cat > "$out/register_supply.spice" <<'EOF'
* code pins follow vdd
.include code_register.spice
.param vdd=2.7
vsupply vdd 0 {vdd}
.param code=10
.control
op
let low_pin0 = v(code0)
let low_pin1 = v(code1)
let low_pin2 = v(code2)
let low_pin3 = v(code3)
print low_pin0 low_pin1 low_pin2 low_pin3
.endc
.end
EOF
check "register op at vdd 2.7 V" "spice register_supply"
check "register code 10 pins at vdd 2.7 V" "pins_match register_supply low 1010 2.7"

# register through a dc sweep and a transient
cat > "$out/register_sweep.spice" <<'EOF'
* code pins over a dc sweep and a transient
.include code_register.spice
.param vdd=3.3
.param code=5
vsupply vdd 0 {vdd}
vsweep sweep 0 0
rsweep sweep 0 1k
.control
dc vsweep 0 1 0.5
let sweep_pin0 = minimum(v(code0))
let sweep_pin1 = maximum(v(code1))
let sweep_pin2 = minimum(v(code2))
let sweep_pin3 = maximum(v(code3))
print sweep_pin0 sweep_pin1 sweep_pin2 sweep_pin3
tran 1u 100u
meas tran hold5_pin0 find v(code0) at=100u
meas tran hold5_pin1 find v(code1) at=100u
meas tran hold5_pin2 find v(code2) at=100u
meas tran hold5_pin3 find v(code3) at=100u
alterparam code=15
reset
tran 1u 100u
meas tran hold15_pin0 find v(code0) at=100u
meas tran hold15_pin1 find v(code1) at=100u
meas tran hold15_pin2 find v(code2) at=100u
meas tran hold15_pin3 find v(code3) at=100u
.endc
.end
EOF
check "register sweep and transient run" "spice register_sweep"
check "register code 5 holds over a dc sweep" "pins_match register_sweep sweep 0101 $vdd"
check "register code 5 holds through a transient" "pins_match register_sweep hold5 0101 $vdd"
check "register code 15 holds through a transient" "pins_match register_sweep hold15 1111 $vdd"

# garbled and missing parameters
for code in 16 -1 8.5; do
    printf '* garbled code\n.include code_register.spice\n.param vdd=%s\nvsupply vdd 0 {vdd}\n.param code=%s\n.control\nop\nprint v(code0)\n.endc\n.end\n' \
        "$vdd" "$code" > "$out/garbled_$code.spice"
    check "code $code fails the run" "! spice garbled_$code && grep -q 'MIF-ERROR - model: code_flop0' $out/garbled_$code.log"
done
printf '* code stepped out of range\n.include code_register.spice\n.param vdd=%s\nvsupply vdd 0 {vdd}\n.param code=8\n.control\nop\nalterparam code=16\nreset\nop\n.endc\n.end\n' \
    "$vdd" > "$out/stepped_16.spice"
check "alterparam code 16 fails the run" "! spice stepped_16 && grep -q 'MIF-ERROR - model: code_flop0' $out/stepped_16.log"
printf '* no code\n.include code_register.spice\n.param vdd=%s\nvsupply vdd 0 {vdd}\n.control\nop\n.endc\n.end\n' "$vdd" > "$out/no_code.spice"
check "missing code fails the run" "! spice no_code && grep -q 'Undefined parameter \[code\]' $out/no_code.log"
printf '* no supply\n.include code_register.spice\n.param code=8\n.control\nop\n.endc\n.end\n' > "$out/no_supply.spice"
check "missing vdd fails the run" "! spice no_supply && grep -q 'Undefined parameter \[vdd\]' $out/no_supply.log"

# the pins follow the supply node through a step, as a register on the same vdd
cat > "$out/register_step.spice" <<'EOF2'
* code pins through a supply step
.include code_register.spice
.param vdd=2.7
.param code=10
vsupply vdd 0 pwl(0 2.7 10u 2.7 20u 3.6)
.control
tran 100n 40u
meas tran before_pin0 find v(code0) at=9u
meas tran before_pin1 find v(code1) at=9u
meas tran before_pin2 find v(code2) at=9u
meas tran before_pin3 find v(code3) at=9u
meas tran after_pin0 find v(code0) at=39u
meas tran after_pin1 find v(code1) at=39u
meas tran after_pin2 find v(code2) at=39u
meas tran after_pin3 find v(code3) at=39u
.endc
.end
EOF2
check "register step runs" "spice register_step"
check "register code 10 pins at 2.7 V before the step" "pins_match register_step before 1010 2.7"
check "register code 10 pins at 3.6 V after the step" "pins_match register_step after 1010 3.6"

# d_cosim: one level a clock period, set half a period before each rising edge
# (1 us, 2 us and so on). The frames are 0101, 1010, 111 (cut short) and 0001.
reset_levels="11 000000000000000000000000"
load_levels="000 1111 00 1111 00 111 00 1111 00"
data_levels="000 0101 00 1010 00 111 00 0001 00"

volts() {
    if [ "$1" = 1 ]; then echo "{vdd}"; else echo 0; fi
}

pwl() {
    local levels=${1// /} i points
    points="0 $(volts "${levels:0:1}")"
    for ((i = 1; i < ${#levels}; i++)); do
        if [ "${levels:$i:1}" != "${levels:$((i - 1)):1}" ]; then
            points="$points $((i - 1)).5u $(volts "${levels:$((i - 1)):1}") $((i - 1)).51u $(volts "${levels:$i:1}")"
        fi
    done
    echo "pwl($points)"
}

cosim_deck() {
    local include=$1
    cat <<EOF
* code pins from d_cosim
.include $include.spice
.param vdd=$vdd
vclock code_clock 0 pulse(0 {vdd} 1u 10n 10n 0.5u 1u)
vreset code_reset 0 $(pwl "$reset_levels")
vload code_load 0 $(pwl "$load_levels")
vdata code_data 0 $(pwl "$data_levels")
.control
tran 10n 26u
EOF
    local name time k
    for name in reset:2.8 before:6.8 first:7.8 second:13.8 short:18.8 last:24.8; do
        time=${name#*:}
        for k in 0 1 2 3; do
            echo "meas tran ${name%%:*}_pin$k find v(code$k) at=${time}u"
        done
    done
    echo ".endc"
    echo ".end"
}
cosim_deck code_cosim > "$out/cosim.spice"
check "cosim transient runs" "spice cosim"
check "cosim reset to 8" "pins_match cosim reset 1000 $vdd"
check "cosim code held until the frame ends" "pins_match cosim before 1000 $vdd"
check "cosim frame 0101 loads 5" "pins_match cosim first 0101 $vdd"
check "cosim frame 1010 loads 10" "pins_match cosim second 1010 $vdd"
check "cosim three-bit frame leaves 10" "pins_match cosim short 1010 $vdd"
check "cosim frame 0001 loads 1" "pins_match cosim last 0001 $vdd"

cosim_deck code_cosim_no_root > "$out/cosim_no_library.spice"
check "missing library fails the run" "! spice cosim_no_library"
check "missing library is named" "grep -q 'failed to load simulation binary .*no_root/build/rtl/tune_code.so' $out/cosim_no_library.log"

finish
