#!/usr/bin/env bash
# dsm_ota start-up against the operating point, per mismatch sample
set -u

usage() {
    echo "usage: $0 NETLIST CORNER FIRST_SEED LAST_SEED" >&2
    echo "  CORNER is tt, ss_cold, ss_hot, ff_cold or ff_hot; PDK_ROOT must be set." >&2
    echo "  Optional: PDK (sky130A), JOBS (6, at most 6), WORK (a new temporary folder)." >&2
    exit 2
}

[ $# -eq 4 ] || usage
netlist=$1
corner=$2
first_seed=$3
last_seed=$4
pdk=${PDK:-sky130A}
jobs=${JOBS:-6}
bench="$(cd "$(dirname "$0")" && pwd)/ota_startup.sp"

# limits of a live operating point and of a run that reached it
# A cascode below 10 nA slews the 5 pF load at under 2 mV/us, so a sample
# whose cascodes carry less counts as dead even when out sits at vmid.
vmid=1.65
err_limit_mv=50
cascode_limit_na=10
out_match_mv=5
drive_match_mv=20

# check the inputs
case $corner in
    tt) process=tt; temp=27 ;;
    ss_cold) process=ss; temp=-40 ;;
    ss_hot) process=ss; temp=125 ;;
    ff_cold) process=ff; temp=-40 ;;
    ff_hot) process=ff; temp=125 ;;
    *) usage ;;
esac
[[ $first_seed =~ ^[0-9]+$ && $last_seed =~ ^[0-9]+$ ]] || usage
[[ $jobs =~ ^[1-6]$ ]] || { echo "JOBS must be 1 to 6" >&2; exit 2; }
if [ -z "${PDK_ROOT:-}" ]; then
    echo "PDK_ROOT is not set" >&2
    exit 2
fi
library=$PDK_ROOT/$pdk/libs.tech/combined
for file in "$netlist" "$bench" "$library/corners/$process.spice"; do
    [ -r "$file" ] || { echo "cannot read $file" >&2; exit 2; }
done
command -v ngspice > /dev/null || { echo "ngspice not found" >&2; exit 2; }

work=${WORK:-$(mktemp -d)}
mkdir -p "$work"
echo "runs in $work"

# copy the netlist with mult beside every m that lacks one
# The kit divides the mismatch sigma by sqrt(l*w*mult) and ignores m, so
# without mult the fingers of a device share one full-size threshold draw.
sed -E '/ mult=/! s/ m=([0-9]+)$/ mult=\1 m=\1/' "$netlist" > "$work/cells.spice"

# write the operating-point deck
# The cascode currents are read by device name, so the netlist must keep
# the schematic names XMC1 and XMC2.
cat > "$work/op.sp" <<'EOF'
* dsm_ota operating point at full supply, both chopper phases
.include header.spice
.include ../cells.spice

.param vcm=1.1 vmid=1.65 phase=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u
Xdut vdd vss ibias inp inn out chop dsm_ota
Cload out vss 5p
Vchop chop vss {phase*vdd}
Vinp inp vss {vcm}
Vshift out inn {vmid-vcm}

.control
foreach phase 0 1
  alterparam phase = $phase
  reset
  op
  let op_out = v(out)
  let op_drive = v(xdut.vbnc) - v(xdut.fl)
  let left_na = @m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
  let right_na = @m.xdut.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
  echo "phase $phase: out $&op_out V, drive $&op_drive V, cascodes $&left_na nA, $&right_na nA"
end
.endc

.end
EOF

# write the start-up deck
{
    echo "* dsm_ota start-up"
    echo ".include header.spice"
    echo ".include ../cells.spice"
    tail -n +2 "$bench"
} > "$work/start.sp"

# Write the header of one sample, as sign-off writes it
write_header() {
    cat <<EOF
* $corner, sample $1
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $library/continuous/parameters_fet_$process.spice
.include $library/continuous/parameters_res_nom.spice
.include $library/continuous/parameters_cap_nom.spice
.include $library/continuous/models_global.spice
.include $library/continuous/models_fet.spice
.include $library/continuous/models_bjt.spice
.include $library/continuous/models_diodes.spice
.include $library/continuous/models_resistors.spice
.include $library/continuous/models_capacitors.spice
.include $library/corners/$process.spice
.include $library/corners/$process/specialized_cells.spice
.include $library/rescap/res_typical__cap_typical.spice
.include $library/rescap/res_typical__cap_typical__lin.spice
.option seed=$1
.temp $temp
.param vdd=3.3
EOF
}

# Classify one sample from its two logs
# A sample whose operating point is dead in either phase counts as dead,
# because its tail current then meets the sinks and leaves no live state to
# start into. A live sample is set against each start-up run of the same
# chopper phase. A figure that is missing counts as a failed run.
classify() {
    awk -v seed="$1" -v corner="$corner" -v vmid="$vmid" \
        -v err_limit="$err_limit_mv" -v cascode_limit="$cascode_limit_na" \
        -v out_match="$out_match_mv" -v drive_match="$drive_match_mv" '
        function magnitude(x) { return x < 0 ? -x : x }
        FILENAME == ARGV[1] && /^phase [01]: out / {
            phase = $2 + 0
            op_out[phase] = $4
            op_drive[phase] = $7
            cascode = $10 < $12 ? $10 : $12
            if (op_count == 0 || cascode < op_cascode) op_cascode = cascode
            if (magnitude($4 - vmid) * 1e3 > err_limit || cascode < cascode_limit) op_dead = 1
            op_count++
        }
        FILENAME == ARGV[2] && /^ramp .* phase [01]: out / {
            phase = $5 + 0
            start_count++
            if (magnitude($7 - op_out[phase]) * 1e3 > out_match || magnitude($10 - op_drive[phase]) * 1e3 > drive_match) {
                off_op++
                away = away "  ramp " $2 " s, phase " phase ": out " $7 " V, drive " $10 " V\n"
            }
        }
        FILENAME == ARGV[2] && /^start_err_mv = / { start_err = $3 }
        FILENAME == ARGV[2] && /^start_drive_v = / { start_drive = $3 }
        END {
            if (op_count != 2 || start_count != 6 || start_err == "" || start_drive == "") {
                printf "%4d  %-8s  simulation failed\n", seed, corner
                exit 1
            }
            worst = magnitude(op_out[0] - vmid) >= magnitude(op_out[1] - vmid) ? 0 : 1
            least = op_drive[0] <= op_drive[1] ? op_drive[0] : op_drive[1]
            if (op_dead) class = "dead"
            else if (off_op) class = "startup_dead"
            else class = "alive"
            printf "%4d  %-8s  %8.4f  %10.4f  %10.4g  %12.1f  %13.4f  %6d  %s\n", seed, corner, op_out[worst], least, op_cascode, start_err, start_drive, off_op, class
            if (class == "startup_dead") printf "%s", away
        }' "$2" "$3"
}

# Simulate one sample, operating point first
run_sample() {
    local seed=$1
    local folder=$work/${corner}_sample_$seed
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
    write_header "$seed" > "$folder/header.spice"
    cp "$work/op.sp" "$work/start.sp" "$folder/"
    (
        cd "$folder" || exit 1
        ngspice -b op.sp > op.log 2>&1 && ngspice -b start.sp > start.log 2>&1
    )
    local status=$?
    if [ $status -ne 0 ] || grep -q -i -E '^ *error|aborted' "$folder/op.log" "$folder/start.log"; then
        printf '%4d  %-8s  simulation failed, see %s\n' "$seed" "$corner" "$folder"
        echo failed > "$folder/class.txt"
        return 1
    fi
    classify "$seed" "$folder/op.log" "$folder/start.log" > "$folder/line.txt"
    status=$?
    cat "$folder/line.txt"
    if [ $status -ne 0 ]; then
        echo failed > "$folder/class.txt"
        return 1
    fi
    head -n 1 "$folder/line.txt" | awk '{ print $NF }' > "$folder/class.txt"
}

# run the samples, at most jobs at a time
printf '%4s  %-8s  %8s  %10s  %10s  %12s  %13s  %6s  %s\n' seed corner op_out_v op_drive_v cascode_na start_err_mv start_drive_v off_op class
running=0
for seed in $(seq "$first_seed" "$last_seed"); do
    if [ $running -ge "$jobs" ]; then
        wait -n
        running=$((running - 1))
    fi
    run_sample "$seed" &
    running=$((running + 1))
done
wait

# count the classes
failed=0
summary=""
for class in alive dead startup_dead failed; do
    count=0
    for seed in $(seq "$first_seed" "$last_seed"); do
        result=$(cat "$work/${corner}_sample_$seed/class.txt" 2>/dev/null || echo failed)
        [ "$result" = "$class" ] && count=$((count + 1))
    done
    [ "$class" = failed ] && failed=$count
    summary="$summary, $count $class"
done
echo "$corner, seeds $first_seed to $last_seed:${summary#,}"
[ "$failed" -eq 0 ]
