# the PTAT reference at three temperatures against iref(T) = iref27 (T + 273.15)/300.15
set -u
folder=build/test/ptat
rm -rf "$folder"
mkdir -p "$folder"
source tests/check.sh

cat > "$folder/ptat_check.spice" <<DECK
* ptat reference at three temperatures
.include $(pwd)/bench/ptat.spice
Vprobe iref 0 1
.control
set num_threads=1
foreach t -40 27 125
  option temp=\$t
  op
  let sunk = -i(Vprobe)*1e12
  echo sunk_pa \$t \$&sunk
end
quit 0
.endc
.end
DECK
(cd "$folder" && ngspice -b ptat_check.spice > run.log 2>&1)
status=$?
check "ngspice runs" "[ $status -eq 0 ] && ! grep -qi '^error' $folder/run.log"

# 235 pA at 27 C scaled by absolute temperature
for pair in "-40 182.54" "27 235.00" "125 311.73"; do
    set -- $pair
    got=$(awk -v t="$1" '$1 == "sunk_pa" && $2 == t {print $3}' "$folder/run.log")
    check "iref at $1 C is $2 pA" "[ -n '$got' ] && awk 'BEGIN {exit !(($got / $2 - 1) ^ 2 < 1e-6)}'"
done

# the output stops at vss: no current at 0 V or below, and 1 - 1/e of it
# one kT/q above vss (25.865 mV at 27 C, 148.55 pA)
cat > "$folder/ptat_compliance.spice" <<DECK
* ptat reference near vss
.include $(pwd)/bench/ptat.spice
Vprobe iref 0 0
.control
set num_threads=1
foreach v -0.1 0 0.025865 0.3
  alter Vprobe dc=\$v
  op
  let sunk = -i(Vprobe)*1e12
  echo sunk_at \$v \$&sunk
end
quit 0
.endc
.end
DECK
(cd "$folder" && ngspice -b ptat_compliance.spice > compliance.log 2>&1)
status=$?
check "ngspice runs near vss" "[ $status -eq 0 ] && ! grep -qi '^error' $folder/compliance.log"
for pair in "-0.1 0" "0 0" "0.025865 148.55" "0.3 235.00"; do
    set -- $pair
    got=$(awk -v v="$1" '$1 == "sunk_at" && $2 == v {print $3}' "$folder/compliance.log")
    check "iref at $1 V is $2 pA" "[ -n '$got' ] && awk 'BEGIN {exit !(($got - $2) ^ 2 < 0.01)}'"
done

finish
