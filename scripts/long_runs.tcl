# ----------------------------------------------------------------------------
# long_runs.tcl    shared procedures of the sweeps outside CI
# ----------------------------------------------------------------------------

package require Tcl 8.6

set ::neeso_long_here [file dirname [file normalize [info script]]]
source [file join $::neeso_long_here report.tcl]
source [file join $::neeso_long_here .. benches model.tcl]

namespace eval ::neeso::long {
    namespace export read_text write_text scratch_configuration bench_entry \
        title relative signoff_job run_folder run_result figures_of corner_of \
        provenance statistics outside_fraction linearity fft hann_spectrum \
        spectrum_floor next_codes drift_figures
    namespace import ::neeso::measure::line_fit
    variable analogCells {dac vdta bias kick comparator cap_c1 cap_c2 r1}
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::neeso::long::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::neeso::long::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Scratch configuration and signoff runs
# ----------------------------------------------------------------------------

# The project's configuration with the given TOML text appended under a
# ruled title.
proc ::neeso::long::scratch_configuration {source title extra} {
    set rule "# [string repeat - 76]"
    set text [read_text $source]
    append text "\n$rule\n# $title\n$rule\n\n$extra"
    return $text
}

proc ::neeso::long::bench_entry {name command cells minutes} {
    set quoted [join [lmap cell $cells {format {"%s"} $cell}] ", "]
    return [format "\[\[bench\]\]\n%-8s= \"%s\"\n%-8s= \"%s\"\n%-8s= \[%s\]\n%-8s= %d\n\n" \
        name $name command $command cell $quoted minutes $minutes]
}

# A document title between two rules of its own length.
proc ::neeso::long::title {text} {
    set rule [string repeat = [string length $text]]
    return "$rule\n$text\n$rule\n\n"
}

# A path below root as written from root, for commands in the documents.
proc ::neeso::long::relative {root path} {
    set parts [file split [file normalize $path]]
    set base [file split [file normalize $root]]
    if {[lrange $parts 0 [llength $base]-1] ne $base || [llength $parts] == [llength $base]} {
        return $path
    }
    return [file join {*}[lrange $parts [llength $base] end]]
}

# A job for ::neeso::jobs::run: one signoff sim call on one core, with its
# output folder and, next to it, its log.
proc ::neeso::long::signoff_job {key configuration bench options folder} {
    return [list $key \
        [list signoff sim $configuration $bench {*}$options --out $folder -j 1] \
        $folder.log]
}

# The one run folder that a signoff sim call of a single run left.
proc ::neeso::long::run_folder {folder bench} {
    set found [glob -nocomplain -types d -directory [file join $folder spec $bench] *]
    if {[llength $found] != 1} {
        error "[llength $found] run folders of $bench in $folder, not one"
    }
    return [lindex $found 0]
}

# "name = number" lines
proc ::neeso::long::figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# The outcome of one command-bench run from its folder. A bench ends its log
# with "TAG: ok" only when every check passed and its figures are printed
# above it, so a run without that line failed, whatever figures it printed.
# Returns a dict status (ok or failed), figures, reasons and seconds (the
# simulator's run time, or an empty string).
proc ::neeso::long::run_result {folder tag} {
    set log [file join $folder command.log]
    if {![file readable $log]} {
        return [dict create status failed figures {} seconds "" \
            reasons [list "no command.log in $folder"]]
    }
    set text [read_text $log]
    set lines [split [string trim $text] \n]
    set passed [expr {[string trim [lindex $lines end]] eq "$tag: ok"}]
    set reasons {}
    set seconds ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp "^$tag run \\S+: .* after (\[0-9.\]+) s\$" $line -> time]} {
            set seconds [expr {$seconds eq "" ? $time : $seconds + $time}]
        } elseif {[string match "$tag: *" $line] && $line ne "$tag: ok"} {
            lappend reasons $line
        }
    }
    foreach simulator [glob -nocomplain -types f -directory $folder *.log] {
        if {[file tail $simulator] eq "command.log"} continue
        foreach error [::neeso::model::log_errors [read_text $simulator]] {
            lappend reasons "[file tail $simulator]: $error"
        }
    }
    if {!$passed && [llength $reasons] == 0} {
        set last [expr {[llength $lines] ? [string trim [lindex $lines end]] : "nothing"}]
        lappend reasons "no ok line, the log ends with: $last"
    }
    set status [expr {$passed && [llength $reasons] == 0 ? "ok" : "failed"}]
    return [dict create status $status figures [figures_of $text] \
        reasons [lsort -unique $reasons] seconds $seconds]
}

# What a run was simulated at, from its header.spice: a dict process, vdd,
# temp and passives (the res library, typ, wcs or bcs).
proc ::neeso::long::corner_of {folder} {
    set path [file join $folder header.spice]
    if {![file readable $path]} {
        error "no header.spice in $folder"
    }
    set text [read_text $path]
    set found [dict create]
    foreach {key pattern} {
        process  {cornerMOSlv\.lib\s+mos_([a-z]+)}
        passives {cornerRES\.lib\s+res_([a-z]+)}
        temp     {(?n)^\.temp\s+(\S+)}
        vdd      {(?n)^\.param\s+vdd=(\S+)}
    } {
        if {![regexp $pattern $text -> value]} {
            error "$path gives no $key"
        }
        if {$key eq "temp"} {
            set value [format %g $value]
        }
        dict set found $key $value
    }
    return $found
}

# The commit that a table was run on, as commit_of gives it, noting when
# the run's own scripts were not part of it.
proc ::neeso::long::provenance {root files} {
    set text [commit_of $root]
    if {[catch {exec git -C $root status --porcelain -- {*}$files} status]} {
        return "$text, its scripts' state unknown"
    }
    if {[string trim $status] ne ""} {
        append text ", its scripts not yet committed"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# reST lines for runs that failed, a list of {name reasons}, or the words that
# every run finished.
proc ::neeso::long::failed_runs_text {failed} {
    if {[llength $failed] == 0} {
        return "Every run finished.\n"
    }
    set text "\nThe following runs failed, with the messages of their logs.\n\n"
    foreach entry $failed {
        lassign $entry name reasons
        append text "- $name:\n"
        foreach reason $reasons { append text "  ``$reason``\n" }
    }
    return $text
}

# Count, mean, sample standard deviation, min and max.
proc ::neeso::long::statistics {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values for statistics"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sorted [lsort -real $values]
    return [dict create count $count mean $mean \
        sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}] \
        min [lindex $sorted 0] max [lindex $sorted end]]
}

# Share of values below low or above high (the limits themselves are in).
proc ::neeso::long::outside_fraction {values low high} {
    if {[llength $values] == 0} {
        error "no values to count"
    }
    set outside 0
    foreach value $values {
        if {$value < $low || $value > $high} {
            incr outside
        }
    }
    return [expr {double($outside) / [llength $values]}]
}

# ----------------------------------------------------------------------------
# DAC linearity
# ----------------------------------------------------------------------------

# Static linearity of a DAC from its output at codes 0 to N-1. The LSB is the
# endpoint step (last - first) / (N - 1). DNL of code k is its step over the
# LSB less one. Endpoint INL is the distance from the line through the first
# and last codes, least-squares INL the distance from the fitted line over
# its own slope, both in LSB. Returns a dict lsb, fit_lsb, fit_offset,
# first, last, dnl (codes 1 to N-1), inl_end, inl_fit (codes 0 to N-1), the
# worst of each as {code value}, monotonic (1 or 0) and reversals (the codes
# whose step goes against the LSB).
proc ::neeso::long::linearity {outputs} {
    set count [llength $outputs]
    if {$count < 3} {
        error "linearity needs at least three codes, not $count"
    }
    set code 0
    foreach value $outputs {
        if {![string is double -strict $value]} {
            error "output of code $code is not a number: '$value'"
        }
        incr code
    }
    set first [lindex $outputs 0]
    set last [lindex $outputs end]
    set lsb [expr {double($last - $first) / ($count - 1)}]
    if {$lsb == 0} {
        error "the output is the same at the first and the last code"
    }

    # steps
    set dnl {}
    set reversals {}
    for {set code 1} {$code < $count} {incr code} {
        set step [expr {[lindex $outputs $code] - [lindex $outputs $code-1]}]
        lappend dnl [expr {$step / $lsb - 1.0}]
        if {$step / $lsb <= 0} {
            lappend reversals $code
        }
    }

    # lines
    set codes {}
    for {set code 0} {$code < $count} {incr code} {
        lappend codes $code
    }
    set line [line_fit $codes $outputs]
    set slope [dict get $line slope]
    set intercept [dict get $line intercept]
    set inlEnd {}
    set inlFit {}
    foreach code $codes value $outputs {
        lappend inlEnd [expr {($value - $first) / $lsb - $code}]
        lappend inlFit [expr {($value - $intercept - $slope * $code) / $slope}]
    }

    return [dict create lsb $lsb fit_lsb $slope fit_offset $intercept \
        first $first last $last dnl $dnl inl_end $inlEnd inl_fit $inlFit \
        worst_dnl [Largest $dnl 1] worst_inl_end [Largest $inlEnd 0] \
        worst_inl_fit [Largest $inlFit 0] \
        monotonic [expr {[llength $reversals] == 0}] reversals $reversals]
}

# The entry of largest magnitude as {code value}, the first of a tie; codes
# count from offset.
proc ::neeso::long::Largest {values offset} {
    set best 0
    set index 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return [list [expr {$best + $offset}] [lindex $values $best]]
}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

# Radix-2 FFT. Returns {real imaginary}.
proc ::neeso::long::fft {real {imaginary {}}} {
    set count [llength $real]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "FFT length must be a power of two, not $count"
    }
    if {$imaginary eq ""} {
        set imaginary [lrepeat $count 0.0]
    } elseif {[llength $imaginary] != $count} {
        error "FFT needs as many imaginary parts as real ones"
    }

    # bit-reversed order
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset re $reversed [expr {double([lindex $real $index])}]
        lset im $reversed [expr {double([lindex $imaginary $index])}]
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set a $k} {$a < $count} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Peak amplitude spectrum of the signal over exactly cycles periods from
# start to stop, resampled at perCycle points a period, mean removed and
# Hann windowed. cycles times perCycle must be a power of two. Returns a
# dict step (Hz a bin), fundamental (its bin, which is cycles) and
# amplitudes (bins 0 to half the sample count).
proc ::neeso::long::hann_spectrum {times values start stop cycles {perCycle 256}} {
    set count [expr {$cycles * $perCycle}]
    set samples [::neeso::measure::resample $times $values $start $stop $cycles $count]
    set mean [expr {[tcl::mathop::+ 0.0 {*}$samples] / $count}]
    set pi [expr {acos(-1)}]
    set windowed {}
    set k 0
    foreach sample $samples {
        lappend windowed [expr {($sample - $mean) * (0.5 - 0.5 * cos(2.0 * $pi * $k / $count))}]
        incr k
    }
    lassign [fft $windowed] re im

    # the Hann window's coherent gain is one half
    set amplitudes {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set magnitude [expr {hypot([lindex $re $bin], [lindex $im $bin])}]
        lappend amplitudes [expr {4.0 * $magnitude / $count}]
    }
    return [dict create step [expr {1.0 / ($stop - $start)}] fundamental $cycles \
        amplitudes $amplitudes]
}

# Median level in dB below the fundamental of the bins up to harmonic
# highest + 0.5 that lie more than guard bins from DC and from every
# harmonic: the floor that the run's numerical noise sets.
proc ::neeso::long::spectrum_floor {spectrum highest {guard 3}} {
    set fundamental [dict get $spectrum fundamental]
    set amplitudes [dict get $spectrum amplitudes]
    set reference [lindex $amplitudes $fundamental]
    if {$reference <= 0} {
        error "no fundamental in the spectrum"
    }
    set end [expr {min([llength $amplitudes] - 1, int(($highest + 0.5) * $fundamental))}]
    set levels {}
    for {set bin [expr {$guard + 1}]} {$bin <= $end} {incr bin} {
        set nearest [expr {round(double($bin) / $fundamental) * $fundamental}]
        if {abs($bin - $nearest) <= $guard} continue
        set amplitude [expr {max([lindex $amplitudes $bin], 1e-300)}]
        lappend levels [expr {20.0 * log10($amplitude / $reference)}]
    }
    if {[llength $levels] == 0} {
        error "no bins between the harmonics"
    }
    set levels [lsort -real $levels]
    return [lindex $levels [expr {[llength $levels] / 2}]]
}

# ----------------------------------------------------------------------------
# Code search and drift
# ----------------------------------------------------------------------------

# The next step of the search for the code whose frequency is nearest
# target, given points (a dict code -> frequency, rising with code). The
# search ends when the nearest measured code has both neighbours (those
# within low to high) measured. Otherwise the code is interpolated, or
# extrapolated from the two nearest points, and it and its neighbours are
# asked for. Returns {done CODE} or {run CODES}.
proc ::neeso::long::next_codes {points target {low 0} {high 63}} {
    if {[dict size $points] < 2} {
        error "the search needs two measured codes to start"
    }
    set codes [lsort -integer [dict keys $points]]
    set best [lindex $codes 0]
    foreach code $codes {
        if {abs([dict get $points $code] - $target) < abs([dict get $points $best] - $target)} {
            set best $code
        }
    }
    set missing {}
    foreach neighbour [list [expr {$best - 1}] [expr {$best + 1}]] {
        if {$neighbour >= $low && $neighbour <= $high && ![dict exists $points $neighbour]} {
            lappend missing $neighbour
        }
    }
    if {[llength $missing] == 0} {
        return [list done $best]
    }

    # bracketing pair, or the two points nearest the target's side
    set pair {}
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        set fa [dict get $points $a]
        set fb [dict get $points $b]
        if {($fa - $target) * ($fb - $target) <= 0 && $fa != $fb} {
            set pair [list $a $b]
            break
        }
    }
    if {$pair eq ""} {
        if {$target < [dict get $points [lindex $codes 0]]} {
            set pair [lrange $codes 0 1]
        } else {
            set pair [lrange $codes end-1 end]
        }
    }
    lassign $pair a b
    set fa [dict get $points $a]
    set fb [dict get $points $b]
    if {$fa == $fb} {
        set guess $best
    } else {
        set guess [expr {round($a + ($target - $fa) * ($b - $a) / ($fb - $fa))}]
        set guess [expr {min($high, max($low, $guess))}]
    }
    set wanted {}
    foreach code [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] {
        if {$code >= $low && $code <= $high && ![dict exists $points $code]} {
            lappend wanted $code
        }
    }
    if {[llength $wanted] == 0} {
        set wanted $missing
    }
    return [list run $wanted]
}

# Drift of a frequency over temperature. temperatures and frequencies are
# lists in rising temperature, reference the temperature it is taken
# against. Returns a dict span_pct (last less first, in percent of the
# reference frequency), ppm_per_kelvin (the same over the span) and
# steps_pct (each step in percent of the reference).
proc ::neeso::long::drift_figures {temperatures frequencies reference} {
    if {[llength $temperatures] < 2 || [llength $temperatures] != [llength $frequencies]} {
        error "drift needs two or more temperatures, each with a frequency"
    }
    set index [lsearch -real $temperatures $reference]
    if {$index < 0} {
        error "no frequency at the reference temperature $reference"
    }
    set base [lindex $frequencies $index]
    if {$base <= 0} {
        error "the reference frequency is not positive: $base"
    }
    set span [expr {[lindex $temperatures end] - [lindex $temperatures 0]}]
    if {$span <= 0} {
        error "temperatures must rise"
    }
    set change [expr {([lindex $frequencies end] - [lindex $frequencies 0]) / $base}]
    set steps {}
    foreach previous [lrange $frequencies 0 end-1] next [lrange $frequencies 1 end] {
        lappend steps [expr {100.0 * ($next - $previous) / $base}]
    }
    return [dict create span_pct [expr {100.0 * $change}] \
        ppm_per_kelvin [expr {1e6 * $change / $span}] steps_pct $steps]
}
