#!/bin/bash
# Corner crossings record
set -u
cd "$(dirname "$0")/../.."

out=build/signoff/crossings
ramp_out=build/signoff/crossings-ramp
record=runs/crossings.md
config=signoff/crossings/crossings.toml
command="signoff run $config -j ${JOBS:-3}"
ramp_command="signoff sim signoff/arkdamp.toml startup --corner tt --at ramp=1e-3 -j 2 --out $ramp_out"

mkdir -p build/signoff runs

# run the crossings, then the slow ramp once at typical; --record-only
# writes the record again from the last run's outputs
if [ "${1:-}" != "--record-only" ]; then
    rm -rf "$out" "$ramp_out"
    {
        echo "command='$command'"
        echo "commit=$(git rev-parse --short HEAD)"
        echo "changed='$(git status --porcelain --untracked-files=no | awk '{print $2}' | tr '\n' ' ')'"
        echo "started='$(date -u '+%Y-%m-%d %H:%M UTC')'"
    } > build/signoff/crossings.meta
    echo "crossings: $command"
    /usr/bin/time -f '%e s wall, %U s user CPU' -o build/signoff/crossings.time $command 2>&1 | tee build/signoff/crossings.log
    echo "crossings: $ramp_command"
    $ramp_command 2>&1 | tee build/signoff/crossings-ramp.log
fi
if [ ! -s build/signoff/crossings.meta ] || [ ! -s build/signoff/crossings.time ]; then
    echo "crossings: no run to record" >&2
    exit 1
fi
. build/signoff/crossings.meta

# a run that left no table is a failure, not an empty record
if [ ! -s "$out/spec/table.md" ] || [ ! -s "$out/spec/values.csv" ]; then
    echo "crossings: $out/spec holds no table, so no record is written" >&2
    exit 1
fi
if ! grep -q '^startup tt' build/signoff/crossings-ramp.log; then
    echo "crossings: the 1 ms ramp printed no row" >&2
    exit 1
fi

# write the record
{
    echo "# Corner crossings"
    echo
    echo "Written by signoff/crossings/record.sh (\`make crossings\`) from signoff's own table and values; do not edit it by hand."
    echo
    echo "The command was \`$command\`, started at $started on commit $commit."
    if [ -n "$changed" ]; then
        echo "The working tree differed from that commit in: $changed."
    fi
    echo "It took $(tail -n 1 build/signoff/crossings.time). Its last line was:"
    echo
    echo '```'
    tail -n 1 build/signoff/crossings.log
    echo '```'
    echo
    echo "## Rows"
    echo
    echo "Worst value of each row over the crossings, as signoff's spec/table.md gives it."
    echo
    cat "$out/spec/table.md"
    echo
    echo "## Failures and notes"
    echo
    echo '```'
    grep -E '^\s+(fail|note)' build/signoff/crossings.log || echo "(none)"
    echo '```'
    echo
    echo "## Every value"
    echo
    echo "signoff's spec/values.csv, one line for each crossing and point."
    echo
    echo '```'
    cat "$out/spec/values.csv"
    echo '```'
    echo
    echo "## Start-up with a 1 ms VDD ramp at typical"
    echo
    echo "\`$ramp_command\` printed:"
    echo
    echo '```'
    grep -E '^(startup|row) ' build/signoff/crossings-ramp.log
    echo '```'
} > "$record"
echo "crossings: wrote $record"
