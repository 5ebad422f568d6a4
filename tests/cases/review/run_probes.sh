#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_probes.sh  ngspice probes of the second review's cases
# ---------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
constraint_bound_ps=3

fail() {
    echo "run_probes: $*" >&2
    exit 1
}

# tools and kit
command -v ngspice >/dev/null || fail "ngspice not found"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
[ -f "$models" ] || fail "model library missing under PDK_ROOT"
[ -f "$library" ] || fail "sky130_fd_sc_hd SPICE netlist missing under PDK_ROOT"
version=$(ngspice -v 2>&1 | grep -o -m 1 'ngspice-[0-9]*') || fail "ngspice did not report its version"

run=$(mktemp -d)
keep_run=0
trap '[ "$keep_run" = 0 ] && rm -rf "$run"' EXIT

# kit subcircuits, port order checked against the decks
cut_cell() {
    local cell=$1 ports=$2
    awk -v cell="$cell" '
        tolower($1) == ".subckt" && $2 == cell { inside = 1 }
        inside { print }
        inside && tolower($1) == ".ends" { exit }
    ' "$library" > "$run/$cell.spice"
    [ -s "$run/$cell.spice" ] || fail "$cell not found in the kit netlist"
    tail -n 1 "$run/$cell.spice" | grep -qi '^\.ends' || fail "$cell has no .ends in the kit netlist"
    local header
    header=$(head -n 1 "$run/$cell.spice" | tr -s ' ')
    [ "$header" = ".subckt $cell $ports" ] || fail "$cell ports are '$header', the deck expects '$ports'"
}
cut_cell sky130_fd_sc_hd__sdfxtp_1 "CLK D SCD SCE VGND VNB VPB VPWR Q"
cut_cell sky130_fd_sc_hd__dlclkp_2 "CLK GATE VGND VNB VPB VPWR GCLK"

# decks with the PDK path put in, both run at once
keep_run=1
pids=()
for deck in s1_sce_setup s2_gclk_runt; do
    text=$(<"$here/$deck.sp")
    [[ $text == *'.lib $PDK_ROOT/'* ]] || fail "$deck.sp does not load its models from \$PDK_ROOT"
    printf '%s\n' "${text//'$PDK_ROOT'/"$PDK_ROOT"}" > "$run/$deck.sp"
    ( cd "$run" && OMP_NUM_THREADS=1 ngspice -b "$deck.sp" > "$deck.out" 2>&1 ) &
    pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
    wait "$pid" || status=$?
done
[ "$status" = 0 ] || fail "ngspice exited with status $status (124 is a time-out), logs kept in $run"

# warnings and errors
if grep -i -n 'warning\|error\|failed' "$run/s1_sce_setup.out" "$run/s2_gclk_runt.out" >&2; then
    fail "ngspice printed the lines above, logs kept in $run"
fi

echo "Probes of the second review, $version, sky130_fd_sc_hd tt, 25 C, 1.8 V, 5 fF load"

# reading of point lines, shared by both cases
awk_common='
    function number(text) {
        if (text !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { bad = bad "unparsed value " text "\n"; return 0 }
        return text + 0
    }
    function fields(    i, pair) {
        delete field
        for (i = 2; i <= NF; i++) { split($i, pair, "="); field[pair[1]] = pair[2] }
    }
'

# S1 SCE setup
awk -v bound="$constraint_bound_ps" "$awk_common"'
    $1 == "point" {
        fields(); points++
        setup = number(field["setup"]); measured = number(field["measured"])
        if (setup - measured > 0.5e-12 || measured - setup > 0.5e-12)
            bad = bad sprintf("point %s: SCE to CLK measured %.2f ps, applied %.2f ps\n", $2, measured * 1e12, setup * 1e12)
    }
    $1 == "result" {
        fields(); state = field["state"]
        pass[state] = number(field["setup"]); failing[state] = number(field["failing"]); runs[state] = field["runs"]
        if (pass[state] - failing[state] > 1e-12 || pass[state] <= failing[state])
            bad = bad "state " state ": bracket is not within 1 ps\n"
    }
    $1 == "recheck" {
        fields(); state = field["state"]; value = number(field["setup"])
        if (!(state in pass)) bad = bad "recheck of state " state " before its result\n"
        else if (value == pass[state]) { recheck_pass[state] = field["pass"] }
        else if (value == failing[state]) { recheck_fail[state] = field["pass"] }
        else bad = bad "recheck of state " state " at an unknown setup\n"
    }
    END {
        if (!("a" in pass) || !("b" in pass)) bad = bad "a side state has no result\n"
        for (state in pass) {
            if (recheck_pass[state] != "1" || recheck_fail[state] != "0")
                bad = bad "state " state ": the 0.1 ps step moves the pass-fail boundary\n"
        }
        if (bad != "") { printf "%s", bad > "/dev/stderr"; exit 1 }

        print ""
        print "S1  sdfxtp_1 SCE rising setup to CLK, CLK and SCE slew 0.1 ns"
        printf "    %-6s %-4s %-4s %-8s %-14s %-14s %s\n", "state", "D", "SCD", "capture", "setup (ps)", "fails at (ps)", "transients"
        printf "    %-6s %-4s %-4s %-8s %-14.1f %-14.1f %s\n", "a", "0", "1", "1", pass["a"] * 1e12, failing["a"] * 1e12, runs["a"]
        printf "    %-6s %-4s %-4s %-8s %-14.1f %-14.1f %s\n", "b", "1", "0", "0", pass["b"] * 1e12, failing["b"] * 1e12, runs["b"]
        difference = sprintf("%.1f", (pass["b"] - pass["a"]) * 1e12) + 0
        printf "    setup b - a      %.1f ps\n", difference
        printf "    both brackets rechecked at a 0.1 ps step, SCE to CLK crossings within 0.5 ps on %d points\n", points
        holds = (difference > bound || -difference > bound) ? "yes" : "no"
        printf "    S1 holds (states differ by more than %d ps)  %s\n", bound, holds
    }
' "$run/s1_sce_setup.out" || fail "S1 figures failed their checks, logs kept in $run"

# S2 GCLK runt
widths=$(awk '$1 == "foreach" && $2 == "wvalue" { print NF - 2 }' "$here/s2_gclk_runt.sp")
[ -n "$widths" ] || fail "no width list in s2_gclk_runt.sp"
awk -v expected="$widths" "$awk_common"'
    $1 == "point" {
        fields(); n++
        width[n] = number(field["width"]); slew[n] = number(field["slew"])
        peak[n] = number(field["peak"]); final[n] = number(field["final"])
        crossed[n] = field["crossed"]; runt[n] = field["runt"]
        delay[n] = field["delay"] == "none" ? "-" : sprintf("%.1f", number(field["delay"]) * 1e12)
        measured = number(field["measured"]); share = number(field["share"])
        if (width[n] - measured > 0.5e-12 || measured - width[n] > 0.5e-12)
            bad = bad sprintf("width %.0f ps: CLK pulse measured %.2f ps\n", width[n] * 1e12, measured * 1e12)
        if (share - peak[n] / 1.8 > 1e-4 || peak[n] / 1.8 - share > 1e-4)
            bad = bad sprintf("width %.0f ps: peak share does not match the peak\n", width[n] * 1e12)
        if ((peak[n] > 0.9) != (crossed[n] == "1"))
            bad = bad sprintf("width %.0f ps: crossing flag does not match the peak\n", width[n] * 1e12)
    }
    $1 == "recheck" {
        fields(); recheck_width = number(field["width"]); recheck_peak = number(field["peak"]); rechecked = 1
    }
    END {
        if (n != expected) bad = bad sprintf("%d sweep points, %d expected\n", n, expected)
        if (!rechecked) bad = bad "no recheck line\n"
        for (i = 1; i <= n; i++) if (width[i] == recheck_width) { found = i }
        if (rechecked && !found) bad = bad "recheck width is not on the sweep\n"
        if (found && (recheck_peak - peak[found] > 0.01 || peak[found] - recheck_peak > 0.01))
            bad = bad sprintf("peak at %.0f ps moves by more than 10 mV at a 0.1 ps step\n", recheck_width * 1e12)
        if (bad != "") { printf "%s", bad > "/dev/stderr"; exit 1 }

        print ""
        print "S2  dlclkp_2 GCLK against CLK high width, GATE=1, CLK slew 0.05 ns where it fits"
        printf "    %-11s %-10s %-11s %-11s %-8s %-16s %s\n", "width (ps)", "slew (ps)", "peak (%)", "final (uV)", "crossed", "CLK-GCLK (ps)", "runt"
        for (i = 1; i <= n; i++) {
            printf "    %-11.0f %-10.1f %-11.1f %-11.2f %-8s %-16s %s\n", width[i] * 1e12, slew[i] * 1e12, peak[i] / 1.8 * 100, final[i] * 1e6, crossed[i] == "1" ? "yes" : "no", delay[i], runt[i] == "1" ? "yes" : "no"
            if (runt[i] == "1") {
                if (first == "") first = i
                if (last != "" && last != i - 1) split_window = 1
                last = i
            }
        }
        printf "    peak at %.0f ps rechecked at a 0.1 ps step  %.1f %% (sweep %.1f %%)\n", recheck_width * 1e12, recheck_peak / 1.8 * 100, peak[found] / 1.8 * 100
        if (first == "") {
            print "    S2 holds  no"
        } else {
            printf "    runt widths  %.0f ps to %.0f ps%s\n", width[last] * 1e12, width[first] * 1e12, split_window ? ", not contiguous on the sweep" : ""
            print "    S2 holds  yes"
        }
    }
' "$run/s2_gclk_runt.out" || fail "S2 figures failed their checks, logs kept in $run"

keep_run=0
