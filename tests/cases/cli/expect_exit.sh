#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# expect_exit.sh    command refuses with a given status and message
# ------------------------------------------------------------------------------
# Usage: expect_exit.sh STATUS PATTERN COMMAND [ARGUMENT...]
# Passes (exit 0) only when COMMAND exits with STATUS and its standard output
# or error holds a line matching the extended regular expression PATTERN.
# Anything else, including a garbled call, exits 1.
set -uo pipefail

if [ $# -lt 3 ]; then
    echo "expect_exit.sh: usage: expect_exit.sh STATUS PATTERN COMMAND [ARGUMENT...]"
    exit 1
fi
expected=$1
pattern=$2
shift 2
if ! [[ $expected =~ ^[0-9]+$ ]] || [ "$expected" -gt 255 ]; then
    echo "expect_exit.sh: expected status '$expected' is not a number from 0 to 255"
    exit 1
fi
if [ -z "$pattern" ]; then
    echo "expect_exit.sh: empty message pattern"
    exit 1
fi

# run
output=$("$@" 2>&1 </dev/null)
status=$?
printf '%s\n' "$output"

# status first, then the message
if [ "$status" -ne "$expected" ]; then
    echo "expect_exit.sh: expected exit status $expected, got $status"
    exit 1
fi
grep_status=0
grep -qE -- "$pattern" <<<"$output" || grep_status=$?
if [ "$grep_status" -eq 1 ]; then
    echo "expect_exit.sh: no line matches '$pattern'"
    exit 1
elif [ "$grep_status" -ne 0 ]; then
    echo "expect_exit.sh: grep failed on pattern '$pattern' (status $grep_status)"
    exit 1
fi
echo "expect_exit.sh: exit status $status and message as expected"
