# ------------------------------------------------------------------------------------------
# progress.mk  start and end lines of each bench run
# ------------------------------------------------------------------------------------------

# $(PROGRESS) OUT COMMAND runs COMMAND and prints a line as each bench run under OUT/spec
# starts and ends. signoff prints nothing until its last run is done, so the runs are found by
# their folders. A run has ended once its log exists and, on two polls in a row, no process
# works in its folder or was given it as SIGNOFF_DIR.
PROGRESS = bash -c "$$BENCH_PROGRESS" progress

define BENCH_PROGRESS
out=$$(realpath -m "$$1"); shift
ended=$$(mktemp)

alive() {
    local proc
    for proc in /proc/[0-9]*; do
        [ "$$(readlink "$$proc/cwd" 2> /dev/null)" = "$$1" ] && return 0
        grep -qzx "SIGNOFF_DIR=$$1" "$$proc/environ" 2> /dev/null && return 0
    done
    return 1
}

watch() {
    local started=" " idle=" " run name
    while :; do
        for run in "$$out"/spec/*/*/; do
            run=$${run%/}; name=$${run#"$$out"/spec/}
            [ -e "$$run/run.log" ] || [ -e "$$run/command.log" ] || continue
            grep -qx "$$name" "$$ended" && continue
            case "$$started" in
                *" $$name "*) ;;
                *) started="$$started$$name "; echo "$$(date +%T) started $$name" ;;
            esac
            if alive "$$run"; then
                idle=$${idle/ $$name / }
            elif [[ "$$idle" == *" $$name "* ]]; then
                echo "$$name" >> "$$ended"; echo "$$(date +%T) ended $$name"
            else
                idle="$$idle$$name "
            fi
        done
        sleep 5
    done
}

echo "$$(date +%T) $$*"
watch & watcher=$$!
"$$@"; status=$$?
kill $$watcher 2> /dev/null; wait $$watcher 2> /dev/null
for run in "$$out"/spec/*/*/; do
    run=$${run%/}; name=$${run#"$$out"/spec/}
    [ -e "$$run/run.log" ] || [ -e "$$run/command.log" ] || continue
    grep -qx "$$name" "$$ended" || echo "$$(date +%T) ended $$name"
done
rm -f "$$ended"
echo "$$(date +%T) done with status $$status: $$*"
exit $$status
endef
export BENCH_PROGRESS
