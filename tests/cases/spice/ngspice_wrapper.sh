#!/bin/sh
# ------------------------------------------------------------------------------
# ngspice_wrapper.sh    stand-in ngspice that fails when told to
# ------------------------------------------------------------------------------
# The pool tests copy this file to a folder of their own as `ngspice` and put
# that folder first on PATH. Batch runs (-b) follow SDS_WRAPPER_MODE:
#   kill N     the first N batch runs kill themselves with SIGKILL
#   quiet N    the first N batch runs exit 0 without simulating
#   stamp      every batch run appends start and end lines to stamps.txt
#   pass       every batch run goes to the real ngspice
# SDS_WRAPPER_REAL names the real ngspice and SDS_WRAPPER_STATE the folder of
# calls.txt and stamps.txt. Every other call, `ngspice -v` among them, goes
# straight to the real ngspice, because the cache key holds its version.

real="${SDS_WRAPPER_REAL:?}"
state="${SDS_WRAPPER_STATE:?}"
[ "$1" = "-b" ] || exec "$real" "$@"

# call count
echo "$$" >> "$state/calls.txt"
call=$(wc -l < "$state/calls.txt")

mode=${SDS_WRAPPER_MODE:-pass}
limit=${mode#* }
case "$mode" in
    kill\ *)
        if [ "$call" -le "$limit" ]; then
            echo "stand-in run $call killed"
            kill -KILL $$
        fi
        ;;
    quiet\ *)
        if [ "$call" -le "$limit" ]; then
            echo "stand-in run $call ends without simulating"
            exit 0
        fi
        ;;
    stamp)
        echo "start $$ $(date +%s%N)" >> "$state/stamps.txt"
        "$real" "$@"
        status=$?
        echo "end $$ $(date +%s%N)" >> "$state/stamps.txt"
        exit $status
        ;;
    pass) ;;
    *)
        echo "Error: unknown SDS_WRAPPER_MODE '$mode'"
        exit 2
        ;;
esac
exec "$real" "$@"
