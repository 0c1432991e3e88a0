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

finish
