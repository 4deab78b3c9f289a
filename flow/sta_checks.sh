fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

# a log line that names an error voids the run, wherever the tool went on after it
errors() {
    grep -HniE '\berror\b|\[critical|segmentation fault|core dumped' "$@" || true
}

# a slack with no path behind it is not a figure
slack() {
    local value
    value=$(sed -n "s/^$2_slack = \([-0-9.eE+]*\)\$/\1/p" "$1")
    [[ -n $value ]] && python3 -c 'import sys; v = float(sys.argv[1]); sys.exit(not abs(v) < 1000)' "$value" ||
        fail "no $2 slack in $1"
    python3 -c 'import sys; print(f"{float(sys.argv[1]):.4f}")' "$value"
}

# every output must carry the SDC's output delay: a lost constraint leaves an output unconstrained,
# and the worst setup path, which the 990 ns output delay puts at an output, moves to a register
# with about 480 ns of slack
constrained() {
    local ports endpoint
    ports=$(grep -c '^output_slack .* = ' "$1") || true
    (( ports == 25 )) || fail "$ports outputs timed in $1, not 25"
    python3 - "$1" <<'PY' || fail "an output without a finite setup slack in $1"
import re, sys
slacks = re.findall(r"^output_slack (\S+) = (\S+)$", open(sys.argv[1]).read(), re.M)
bad = [name for name, value in slacks if not abs(float(value)) < 1000]
if bad:
    sys.exit(" ".join(bad))
PY
    endpoint=$(sed -n 's/^setup_endpoint = \(.*\)$/\1/p' "$1")
    [[ $endpoint =~ ^(rst|chop|pd|busy|done|err|s\[[0-9]+\])\ output$ ]] ||
        fail "the worst setup path in $1 ends at '$endpoint', not at an output"
}

# a Liberty file's supply, for the current that its leakage power draws
nominal_voltage() {
    local value
    value=$(sed -n 's/^ *nom_voltage *: *\([0-9.]*\) *;.*$/\1/p' "$1" | head -1)
    python3 -c 'import sys; sys.exit(not 0.5 < float(sys.argv[1]) < 5)' "${value:-x}" 2> /dev/null ||
        fail "no supply voltage in $1"
    echo "$value"
}

# the leakage column of report_power's total row, in nA from a supply of $2 volts
leakage() {
    python3 - "$1" "$2" <<'PY' || fail "no leakage in $1"
import math, re, sys
text = open(sys.argv[1]).read()
header = re.findall(r"^Group +Internal +Switching +Leakage +Total *$", text, re.M)
total = re.findall(r"^Total +(\S+) +(\S+) +(\S+) +(\S+) +100\.0% *$", text, re.M)
if len(header) != 1 or len(total) != 1:
    sys.exit(1)
watts = float(total[0][2])
if not (math.isfinite(watts) and 0 < watts < 1e-3):
    sys.exit(1)
print(f"{watts / float(sys.argv[2]) * 1e9:.3f}")
PY
}
