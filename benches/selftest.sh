#!/usr/bin/env bash
#---------------------------------------------------------------------------
# selftest.sh  march self-test on the transistor column at tt
#---------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."

config=${CONFIG:-signoff/cresa.toml}
corner=tt_1p20V_25C
engine=build/selftest/selftest_top.vvp
out=${OUT:-build/selftest/sim}
run=$out/spec/selftest/$corner/run.log

fail() {
  echo "selftest: $1"
  echo "FAIL"
  exit 1
}

#--- engine --------------------------------------------------------------------
mkdir -p "$(dirname $engine)"
rm -f $engine
iverilog -g2012 -s selftest_top -o $engine rtl/march_bist.sv tb/selftest_top.sv \
  || fail "Verilog compile failed"

#--- column run ----------------------------------------------------------------
TIMEFORMAT="selftest: %U s user CPU, %R s wall"
time signoff sim "$config" selftest --corner $corner --out $out
status=$?
[ $status -eq 0 ] || fail "signoff sim exited with $status"
[ -f "$run" ] || fail "no run log at $run"

#--- d_cosim traps -----------------------------------------------------------------
# A missing .vvp or a second transient still ends with exit 0 and every
# engine output low, so only these lines show it.
if grep -E "mismatched XSPICE/co-simulator input counts|Unable to open input file" "$run"; then
  fail "d_cosim did not run the engine"
fi

#--- verdict -----------------------------------------------------------------------
result=$(grep -E "^selftest_pass *= " "$run" | tail -1 | awk '{print $3}')
[ -n "$result" ] || fail "no selftest_pass line in $run"
grep -E "^(reads|writes|idle|overlap|done|fail|fail_addr) *= " "$run"
if awk -v value="$result" 'BEGIN { exit !(value == 1) }'; then
  echo "PASS"
else
  echo "FAIL"
  exit 1
fi
