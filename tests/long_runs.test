# ----------------------------------------------------------------------------
# long_runs.test    tcltest cases for the sweeps outside CI
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts long_runs.tcl]
namespace import ::neeso::long::*

set cases [file join $here cases]
set scratch [makeDirectory long_runs_scratch]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ramp {count first step} {
    set values {}
    for {set code 0} {$code < $count} {incr code} {
        lappend values [expr {$first + $step * $code}]
    }
    return $values
}

# A run folder holding the given case files under the given names.
proc run_with {name files} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {source target} $files {
        file copy [file join $cases $source] [file join $folder $target]
    }
    return $folder
}

# ----------------------------------------------------------------------------
# DAC linearity
# ----------------------------------------------------------------------------

test linearity-1 {an ideal ramp has no DNL or INL and is monotonic} -body {
    set result [linearity [ramp 64 100.0 4.0]]
    list [near [dict get $result lsb] 4.0 1e-12] \
        [near [lindex [dict get $result worst_dnl] 1] 0.0 1e-9] \
        [near [lindex [dict get $result worst_inl_end] 1] 0.0 1e-9] \
        [near [lindex [dict get $result worst_inl_fit] 1] 0.0 1e-9] \
        [dict get $result monotonic] [llength [dict get $result dnl]] \
        [llength [dict get $result inl_end]]
} -result {1 1 1 1 1 63 64}

test linearity-2 {a step half an LSB long at the carry is a DNL of +0.5 at code 32} -body {
    set values [ramp 64 100.0 4.0]
    for {set code 32} {$code < 64} {incr code} {
        lset values $code [expr {[lindex $values $code] + 2.0}]
    }
    set result [linearity $values]
    set lsb [expr {(354.0 - 100.0) / 63}]
    lassign [dict get $result worst_dnl] code dnl
    list $code [near $dnl [expr {(4.0 + 2.0) / $lsb - 1.0}] 1e-9] [dict get $result monotonic]
} -result {32 1 1}

test linearity-3 {a falling step is a reversal, the DAC not monotonic} -body {
    set values [ramp 64 100.0 4.0]
    lset values 40 [expr {[lindex $values 39] - 1.0}]
    set result [linearity $values]
    list [dict get $result monotonic] [dict get $result reversals]
} -result {0 40}

test linearity-4 {the bowed sweep of the case file gives its known INL} -body {
    set points [::neeso::model::parse_sweep [read_text [file join $cases dac_sweep_bow.log]]]
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        lappend currents [expr {[lindex [dict get $points $code] 0] * 1e9}]
    }
    set result [linearity $currents]
    # I = 100 + 4k + 0.01 k (63 - k) nA: endpoint LSB 4 nA, INL peak
    # 0.01 * 31 * 32 / 4 = 2.48 LSB, DNL 0.01 * (64 - 2k) / 4 at code k, and
    # a flat least-squares fit 6.51 nA above the ends (-1.6275 LSB at codes 0
    # and 63). The peaks are ties, which rounding may settle either way.
    lassign [dict get $result worst_inl_end] endCode inlEnd
    lassign [dict get $result worst_dnl] dnlCode dnl
    lassign [dict get $result worst_inl_fit] fitCode inlFit
    list [near [dict get $result lsb] 4.0 1e-6] [expr {$endCode in {31 32}}] \
        [near $inlEnd 2.48 1e-4] [expr {$dnlCode in {1 63}}] [near [expr {abs($dnl)}] 0.155 1e-4] [expr {$fitCode in {0 63}}] \
        [near $inlFit -1.6275 1e-4] [near [dict get $result fit_lsb] 4.0 1e-6]
} -result {1 1 1 1 1 1 1 1}

test linearity-5 {a value that is not a number is an error naming its code} -body {
    set values [ramp 64 100.0 4.0]
    lset values 7 n/a
    linearity $values
} -returnCodes error -result {output of code 7 is not a number: 'n/a'}

test linearity-6 {a flat output is an error, not an infinite DNL} -body {
    linearity [lrepeat 64 5.0]
} -returnCodes error -match glob -result {*same at the first and the last code*}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

test statistics-1 {mean, sample sigma, min and max of a known list} -body {
    set result [statistics {48.0 49.0 50.0 51.0 52.0}]
    list [dict get $result count] [near [dict get $result mean] 50.0 1e-12] \
        [near [dict get $result sigma] [expr {sqrt(2.5)}] 1e-12] \
        [dict get $result min] [dict get $result max]
} -result {5 1 1 48.0 52.0}

test statistics-2 {an empty list is an error} -body {
    statistics {}
} -returnCodes error -result {no values for statistics}

test outside-1 {the limits themselves are inside} -body {
    outside_fraction {48.9 49.0 50.0 51.0 51.2} 49.0 51.0
} -result 0.4

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

test fft-1 {an FFT of eight points equals the direct DFT} -body {
    set values {0.3 -1.2 2.0 0.7 -0.4 1.1 0.0 -2.5}
    lassign [fft $values] re im
    set pi [expr {acos(-1)}]
    set worst 0.0
    for {set bin 0} {$bin < 8} {incr bin} {
        set dr 0.0
        set di 0.0
        for {set k 0} {$k < 8} {incr k} {
            set dr [expr {$dr + [lindex $values $k] * cos(2 * $pi * $bin * $k / 8)}]
            set di [expr {$di - [lindex $values $k] * sin(2 * $pi * $bin * $k / 8)}]
        }
        set worst [expr {max($worst, abs($dr - [lindex $re $bin]), abs($di - [lindex $im $bin]))}]
    }
    expr {$worst < 1e-12}
} -result 1

test fft-2 {a length that is not a power of two is an error} -body {
    fft {1 2 3 4 5 6}
} -returnCodes error -result {FFT length must be a power of two, not 6}

# 50 kHz, 100 mV about 0.4 V, with 1 percent second and 0.1 percent third
# harmonic, sampled every 50 ns over exactly 16 cycles
proc harmonic_sine {} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set k 0} {$k <= 6420} {incr k} {
        set t [expr {$k * 50e-9}]
        set phase [expr {2 * $pi * 50e3 * $t}]
        lappend times $t
        lappend values [expr {0.4 + 0.1 * sin($phase) + 0.001 * sin(2 * $phase)
                              + 0.0001 * sin(3 * $phase)}]
    }
    return [list $times $values]
}

test spectrum-1 {harmonics of 1 and 0.1 percent read -40 and -60 dBc} -body {
    lassign [harmonic_sine] times values
    set spectrum [hann_spectrum $times $values 0 320e-6 16 256]
    set amplitudes [dict get $spectrum amplitudes]
    set fundamental [lindex $amplitudes 16]
    list [near $fundamental 0.1 1e-4] \
        [near [expr {20 * log10([lindex $amplitudes 32] / $fundamental)}] -40.0 0.05] \
        [near [expr {20 * log10([lindex $amplitudes 48] / $fundamental)}] -60.0 0.05] \
        [near [dict get $spectrum step] 3125.0 1e-6] [llength $amplitudes]
} -result {1 1 1 1 2049}

test spectrum-2 {the floor between the harmonics of a clean sine lies far below them} -body {
    lassign [harmonic_sine] times values
    set spectrum [hann_spectrum $times $values 0 320e-6 16 256]
    expr {[spectrum_floor $spectrum 10] < -100}
} -result 1

test spectrum-3 {a window outside the data is an error} -body {
    lassign [harmonic_sine] times values
    hann_spectrum $times $values 0 400e-6 16 256
} -returnCodes error -result {spectrum window runs outside the data}

# ----------------------------------------------------------------------------
# Code search and drift
# ----------------------------------------------------------------------------

# frequency of a code on a line through 40 kHz at code 0, 0.4 kHz a code
proc line_points {codes} {
    set points [dict create]
    foreach code $codes {
        dict set points $code [expr {40e3 + 400.0 * $code}]
    }
    return $points
}

test search-1 {two start codes give the interpolated code and its neighbours} -body {
    next_codes [line_points {16 48}] 50e3
} -result {run {24 25 26}}

test search-2 {the nearest code with both neighbours run ends the search} -body {
    next_codes [line_points {16 24 25 26 48}] 50e3
} -result {done 25}

test search-3 {a nearest code whose neighbour is missing asks for the neighbour} -body {
    # 50.1 kHz lies nearest code 25 (50.0), whose neighbour 26 is not run
    set points [line_points {16 24 25 48}]
    next_codes $points 50.1e3
} -result {run 26}

test search-4 {a target above the range ends at code 63} -body {
    set first [next_codes [line_points {16 48}] 80e3]
    set second [next_codes [line_points {16 48 62 63}] 80e3]
    list $first $second
} -result {{run {62 63}} {done 63}}

test search-5 {one measured code is not enough to start} -body {
    next_codes [line_points {16}] 50e3
} -returnCodes error -match glob -result {*two measured codes*}

test drift-1 {a rise of 0.7 percent from 0 to 70 C is 100 ppm/K} -body {
    set result [drift_figures {0 27 70} {49.8e3 50.0e3 50.15e3} 27]
    list [near [dict get $result span_pct] 0.7 1e-9] \
        [near [dict get $result ppm_per_kelvin] 100.0 1e-6] \
        [lmap step [dict get $result steps_pct] {format %.2f $step}]
} -result {1 1 {0.40 0.30}}

test drift-2 {no frequency at the reference temperature is an error} -body {
    drift_figures {0 70} {49.8e3 50.15e3} 27
} -returnCodes error -match glob -result {*reference temperature 27*}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

test run-1 {a run that ends with its ok line is ok, with its figures and time} -body {
    set result [run_result [run_with ok {core_fixed_ok.log command.log}] core_fixed]
    list [dict get $result status] [dict get $result figures freq_khz] \
        [dict get $result seconds] [dict get $result reasons]
} -result {ok 54.96900 61.8 {}}

test run-2 {a bench that stopped is failed with its own message} -body {
    set result [run_result [run_with failed {core_fixed_failed.log command.log}] core_fixed]
    list [dict get $result status] [llength [dict get $result reasons]] \
        [string match "*Timestep too small*" [lindex [dict get $result reasons] 0]]
} -result {failed 1 1}

test run-3 {figures without the ok line are a failure, not a result} -body {
    set result [run_result [run_with cut {core_fixed_cut.log command.log}] core_fixed]
    list [dict get $result status] [dict get $result figures amp_mv] [dict get $result reasons]
} -result {failed 117.541 {{no ok line, the log ends with: amp_mv = 117.541}}}

test run-4 {a simulator log that stopped fails the run even after an ok line} -body {
    set folder [run_with stopped {core_fixed_ok.log command.log core_code32_stopped.log core_code32.log}]
    set result [run_result $folder core_fixed]
    list [dict get $result status] [lindex [dict get $result reasons] 0]
} -result {failed {core_code32.log: doAnalyses: TRAN:  Timestep too small; trouble with xdut.xbias.x3:s}}

test run-5 {a folder without a command log is a failure} -body {
    set result [run_result [run_with empty {}] core_fixed]
    list [dict get $result status] [string match "no command.log*" [lindex [dict get $result reasons] 0]]
} -result {failed 1}

test corner-1 {the header gives process, supply, temperature and passives} -body {
    corner_of [run_with header {header_ss_cold.spice header.spice}]
} -result {process ss passives wcs temp 27 vdd 1.08}

test folder-1 {a call that left two run folders is an error} -body {
    set folder [file join $scratch two]
    file mkdir [file join $folder spec core_fixed a] [file join $folder spec core_fixed b]
    run_folder $folder core_fixed
} -returnCodes error -match glob -result {2 run folders of core_fixed*}

# ----------------------------------------------------------------------------
# Scratch configuration
# ----------------------------------------------------------------------------

test configuration-1 {the bench entry names its command, cells and minutes} -body {
    bench_entry core_fixed "tclsh scripts/core_fixed.tcl 800 16" {dac vdta} 15
} -result {[[bench]]
name    = "core_fixed"
command = "tclsh scripts/core_fixed.tcl 800 16"
cell    = ["dac", "vdta"]
minutes = 15

}

test relative-1 {a path below the root is written from it, others as given} -body {
    list [relative /work/main /work/main/build/drift/runs] [relative /work/main /tmp/x] \
        [relative /work/main /work/mainly/x]
} -result {build/drift/runs /tmp/x /work/mainly/x}

removeDirectory long_runs_scratch
test failed-1 {no failed run gives one sentence} -body {
    ::neeso::long::failed_runs_text {}
} -result "Every run finished.\n"

test failed-2 {each failed run is listed with every reason as a literal} -body {
    ::neeso::long::failed_runs_text {{{tt sample 5} {{core_code32.log: Timestep too small} {exit code 1}}}}
} -result "\nThe following runs failed, with the messages of their logs.\n\n- tt sample 5:\n  ``core_code32.log: Timestep too small``\n  ``exit code 1``\n"

cleanupTests
