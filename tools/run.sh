#!/usr/bin/env bash
# One generator run at typ for `make run`, kept in build/run once complete
set -u

CONFIG=benches/records/records.toml
BENCH=tone
CORNER=typ
FINAL=build/run
NEW=build/run.new
LOG=build/run.new.log
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PYTHON=${PYTHON:-python3}
SIGNOFF=${SIGNOFF:-signoff}

say() { echo "make run: $*"; }

check_kit() {
    local kit=$PDK_ROOT/ihp-sg13g2/libs.tech
    local missing=()
    for file in magic/ihp-sg13g2.magicrc ngspice/models/sg13g2_moslv_mod.lib ngspice/models/cornerCAP.lib; do
        [ -f "$kit/$file" ] || missing+=("$kit/$file")
    done
    if [ ${#missing[@]} -gt 0 ]; then
        say "the IHP SG13G2 kit is not under PDK_ROOT=$PDK_ROOT; missing:"
        printf '  %s\n' "${missing[@]}"
        say "set PDK_ROOT to the folder that holds ihp-sg13g2 (make run PDK_ROOT=/path)"
        return 1
    fi
    say "kit: $PDK_ROOT/ihp-sg13g2"
}

check_tools() {
    local missing=()
    for tool in "$SIGNOFF" ngspice magic iverilog vvp "$PYTHON"; do
        command -v "$tool" > /dev/null || missing+=("$tool")
    done
    if [ ${#missing[@]} -gt 0 ]; then
        say "not found on PATH: ${missing[*]} (README.md, Using it, lists the tools)"
        return 1
    fi
}

check_modules() {
    local missing=()
    for module in numpy matplotlib; do
        "$PYTHON" -c "import $module" 2> /dev/null || missing+=("$module")
    done
    if [ ${#missing[@]} -gt 0 ]; then
        say "$PYTHON cannot import: ${missing[*]} (make deps installs them with pip)"
        return 1
    fi
}

# CPU seconds of the run's own ngspice, 0 while it has not started
ngspice_cpu() {
    local pid
    pid=$(pgrep -f "ngspice -b $PWD/$NEW/spec/$BENCH/$CORNER/run.sp" | head -n 1)
    [ -n "$pid" ] && [ -r "/proc/$pid/stat" ] || { echo 0; return; }
    awk -v tick="$(getconf CLK_TCK)" '{ print int(($14 + $15) / tick) }' "/proc/$pid/stat"
}

progress() {
    local folder=$NEW/spec/$BENCH/$CORNER
    local elapsed=$1 cpu=$2
    local minutes="$((elapsed / 60)) min"
    if [ ! -f "$folder/run.log" ] || [ ! -f "$folder/run.sp" ]; then
        say "$minutes, preparing the run (no ngspice log yet in $folder)"
        return
    fi
    "$PYTHON" tools/run_summary.py progress "$folder" "$minutes" "$cpu" "$FINAL/cpu_seconds.txt"
}

simulate() {
    rm -rf "$NEW" "$LOG"
    say "one generator run at $CORNER, 10 MHz, about 10 minutes on a free core and longer with the other cores busy"
    say "running in $NEW, with signoff's output in $LOG and ngspice's in $NEW/spec/$BENCH/$CORNER/run.log"
    say "$FINAL keeps the last complete run until this one has finished"

    "$SIGNOFF" sim "$CONFIG" "$BENCH" --corner "$CORNER" --out "$NEW" > "$LOG" 2>&1 &
    local job=$!
    trap 'kill $job 2> /dev/null; say "stopped; $FINAL is unchanged"; exit 130' INT TERM

    local start=$SECONDS last=$SECONDS cpu=0 now
    while kill -0 $job 2> /dev/null; do
        sleep 5
        now=$(ngspice_cpu)
        [ "$now" -gt "$cpu" ] && cpu=$now
        if [ $((SECONDS - last)) -ge 60 ]; then
            progress $((SECONDS - start)) "$cpu"
            last=$SECONDS
        fi
    done
    wait $job
    local status=$?
    trap - INT TERM

    local folder=$NEW/spec/$BENCH/$CORNER
    if [ $status -ne 0 ] || [ ! -s "$folder/samples.txt" ] || ! grep -q '^thd_dbc = ' "$folder/post.log" 2> /dev/null; then
        tail -n 20 "$LOG"
        say "the run did not complete (signoff exit $status); $FINAL is unchanged, the failed run is in $NEW"
        return 1
    fi

    "$PYTHON" tools/plot_tone.py "$folder/samples.txt" "$NEW/tone_typ.png" \
        "generator bench (make run), $CORNER, 10 MHz, $("$PYTHON" tools/run_summary.py view "$CONFIG")" \
        || { say "the plot failed; $FINAL is unchanged"; return 1; }

    # replace the last complete run only now
    mv "$LOG" "$NEW/signoff.log"
    echo "$cpu" > "$NEW/cpu_seconds.txt"
    rm -rf build/run.old
    [ -d "$FINAL" ] && mv "$FINAL" build/run.old
    mv "$NEW" "$FINAL"
    rm -rf build/run.old
    say "done in $(( (SECONDS - start) / 60 )) min $(( (SECONDS - start) % 60 )) s"
    "$PYTHON" tools/run_summary.py summary "$FINAL/spec/$BENCH/$CORNER" "$CONFIG" "$CORNER"
}

case "${1:-run}" in
    check) check_kit && check_tools ;;
    modules) check_modules ;;
    run) simulate ;;
    *) echo "usage: tools/run.sh [check|modules]" >&2; exit 2 ;;
esac
