#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
netlist=build/channel.spice

kit_rc="${PDK_ROOT:-}/sky130A/libs.tech/xschem/xschemrc"
if [[ ! -f $kit_rc ]]; then
    echo "netlist.sh: no sky130A xschemrc under PDK_ROOT (${PDK_ROOT:-unset})" >&2
    exit 1
fi

# xschem quits without a word when it cannot create ~/.xschem, so fall back to a scratch home
if [[ -z ${HOME:-} || ! -d $HOME || ! -w $HOME ]]; then
    scratch_home=$(mktemp -d)
    trap 'rm -rf "$scratch_home"' EXIT
    export HOME=$scratch_home
fi
mkdir -p "$HOME/.xschem"

mkdir -p build
rm -f "$netlist"

# top_is_subckt makes the top a real .subckt, so benches can include it
unset DISPLAY
status=0
xschem -n -s -q -x --rcfile xschem/xschemrc \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o build -N channel.spice xschem/channel.sch || status=$?
if (( status != 0 )); then
    echo "netlist.sh: xschem exited with status $status" >&2
    exit 1
fi

# checks
fail() {
    echo "netlist.sh: $netlist $1" >&2
    exit 1
}
[[ -s $netlist ]] || fail "is missing or empty"
grep -q '^\.subckt channel ' "$netlist" || fail "has no .subckt channel line"
grep -q '^\.ends' "$netlist" || fail "has no .ends line"
# xschem leaves an instance whose symbol it cannot find as a comment and still exits 0
if grep -q 'IS MISSING' "$netlist"; then
    fail "lacks symbols: $(awk '/IS MISSING/ { printf "%s ", $4 }' "$netlist")"
fi
# xschem names every unlabelled net netN, which here means an open pin
if grep -v '^\*' "$netlist" | grep -Eq '\bnet[0-9]+\b'; then
    fail "has unnamed nets: $(grep -v '^\*' "$netlist" | grep -Eo '\bnet[0-9]+\b' | sort -u | tr '\n' ' ')"
fi

echo "netlist.sh: wrote $netlist ($(grep -c '^[xX]' "$netlist") instances)"
