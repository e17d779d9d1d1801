#!/bin/sh
# usage: ./run.sh [1 2 5]   (no argument runs every case)
cd "$(dirname "$0")"
mkdir -p runs

# variant DECK TAG SECTION TEMP VDD [NAME=VALUE ...]
variant() {
    deck=$1; tag=$2; section=$3; temp=$4; vdd=$5
    shift 5
    {
        printf '%s\n' "s|PDK_ROOT|$PDK_ROOT|"
        printf '%s\n' "s|^\.lib \(.*\) tt\$|.lib \1 $section|"
        printf '%s\n' "s|^\.temp .*|.temp $temp|"
        printf '%s\n' "s|^\.param vsupply=.*|.param vsupply=$vdd|"
        printf '%s\n' "s|runs/[a-z_]*\.txt|runs/$tag.txt|"
        for pair in "$@"; do
            printf '%s\n' "s| ${pair%%=*}=[^ ]*| $pair|"
        done
    } > "runs/$tag.sed"
    sed -f "runs/$tag.sed" "$deck" > "runs/$tag.sp"
    rm -f "runs/$tag.sed"
    ngspice -b "runs/$tag.sp" > "runs/$tag.log" 2>&1
}

# jitter TAG [NAME=VALUE ...], always at ss, 125 C, 1.0 V
jitter() {
    tag=$1; shift
    variant noise_tran.sp "$tag" ss 125 1.0 "$@"
    level=$(sed -n 's/^level = //p' "runs/$tag.log")
    python3 jitter.py "runs/$tag.txt" "$level" > "runs/$tag.jitter"
    rm -f "runs/$tag.txt"
}

# CASE 1
case_1() {
    for corner in "ss -40 1.0" "ff 125 1.4" "sf -40 1.0"; do
        set -- $corner
        for current in "1u 2" "10u 20"; do
            iload=${current% *}; wload=${current#* }
            variant az_step.sp "az_$1_$3_$2_${iload}_down" $1 $2 $3 iload=$iload wload=$wload vfirst=0.90 vsecond=0.10 &
            variant az_step.sp "az_$1_$3_$2_${iload}_up" $1 $2 $3 iload=$iload wload=$wload vfirst=0.10 vsecond=0.90
            wait
        done
    done
}

# CASE 2
# The jitter densities are the 10 MHz figures of the ss, 125 C noise runs.
case_2() {
    for corner in "tt 125 1.2" "ff 125 1.4" "ss 125 1.0"; do
        set -- $corner
        variant stage_noise.sp "noise_$1_$3_$2_1u" $1 $2 $3 iload=1u wload=2 &
        variant stage_noise.sp "noise_$1_$3_$2_10u" $1 $2 $3 iload=10u wload=20
        wait
    done
    python3 -c "
import numpy as np
samples = np.random.default_rng(11).standard_normal(451600)
np.savetxt('runs/noise-unit.dat', np.column_stack([1e-10*np.arange(samples.size), samples]), fmt='%.5e')
"
    jitter jitter_ss_1.0_125_1u_total iload=1u wload=2 density=50.3n always=1 &
    jitter jitter_ss_1.0_125_1u_decision iload=1u wload=2 density=50.3n always=0
    wait
    jitter jitter_ss_1.0_125_10u_total iload=10u wload=20 density=24.2n always=1 &
    jitter jitter_ss_1.0_125_10u_decision iload=10u wload=20 density=24.2n always=0
    wait
    rm -f runs/noise-unit.dat
}

# CASE 5
case_5() {
    for section in tt ll hh ss ff; do
        variant mim_slope.sp "mim_$section" $section 27 1.2
    done
}

for number in ${*:-1 2 5}; do
    case_$number
done
python3 summary.py runs > summary.txt
cat summary.txt
