# Noise spectra from ngspice raw files, and the end-point noise of an integrating capacitor

namespace eval tapcal::noise {
    # Physical ranges of the noise bench's figures: the ramp node's capacitance in pF, the
    # temperature in C, and the noise density of the current through 1 V/A in V/sqrt(Hz)
    variable ranges {
        ramp_c_pf       {1e-3 1e6}
        temp_c          {-200 500}
        onoise_spectrum {0 1}
    }
}

# Every plot of an ASCII raw file, as dicts of name, variables and values
proc tapcal::noise::read_raw {file} {
    set where [tapcal::relative $file]
    set text [tapcal::read_file $file]

    set plots {}
    set state none
    set number 0
    set last 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set previous $last
        set last $number

        # points and their values
        if {$state eq "values" && ![string match Title:* $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] == 2} {
                set index [lindex $words 0]
                if {[llength $starts]} {
                    check_point $where [lindex $starts end] [llength $starts] [llength $data] $count
                }
                if {[llength $starts] == $size} {
                    tapcal::fail "$where:$number: more points than No. Points ($size)"
                }
                if {$index ne [llength $starts]} {
                    tapcal::fail "$where:$number: expected point [llength $starts], found '$index'"
                }
                lappend starts $number
                set words [lrange $words 1 end]
            } elseif {[llength $words] != 1} {
                tapcal::fail "$where:$number: can't read '[string trim $line]'"
            }
            set word [lindex $words 0]
            if {![llength $starts]} {
                tapcal::fail "$where:$number: a value comes before the first point number"
            }
            if {[llength $data] >= [llength $starts] * $count} {
                tapcal::fail "$where:$number: point [expr {[llength $starts] - 1}] has more values than No. Variables ($count)"
            }
            if {![tapcal::is_number $word]} {
                tapcal::fail "$where:$number: '$word' is not a real number"
            }
            lappend data [expr {double($word)}]
            continue
        }

        # variables, one a line after Variables:
        if {$state eq "variables" && [regexp {^\s+(\S+)\s+(\S+)} $line -> index name]} {
            if {$index ne [llength $names]} {
                tapcal::fail "$where:$number: expected variable [llength $names], found '$index'"
            }
            if {$name in $names} {
                tapcal::fail "$where:$number: variable $name is listed twice"
            }
            lappend names $name
            continue
        }

        # header
        if {![regexp {^([A-Za-z. ]+):\s*(.*?)\s*$} $line -> key value] || $state eq "none" && $key ne "Title"} {
            if {$state eq "none"} {
                tapcal::fail "$where:$number: '[string trim $line]' comes before any Title: line"
            }
            tapcal::fail "$where:$number: can't read '[string trim $line]'"
        }
        switch -- $key {
            Title {
                if {$state ne "none"} {
                    lappend plots [finish $where $previous $state $first $plotname $names $size $count $starts $data]
                }
                set state header
                set first $number
                foreach name {plotname flags count size} {
                    set $name ""
                }
                set names {}
                set starts {}
                set data {}
            }
            Date - Command - Option - Dimensions {
            }
            Plotname {
                set plotname $value
            }
            Flags {
                if {[regexp {\mcomplex\M} $value]} {
                    tapcal::fail "$where:$number: plot '$plotname' is complex, and only real plots are read"
                }
                if {![regexp {\mreal\M} $value]} {
                    tapcal::fail "$where:$number: flags '$value' are not those of a real plot"
                }
                set flags $value
            }
            "No. Variables" {
                if {![string is integer -strict $value] || $value < 1} {
                    tapcal::fail "$where:$number: No. Variables '$value' is not a positive whole number"
                }
                set count $value
            }
            "No. Points" {
                if {![string is integer -strict $value] || $value < 1} {
                    tapcal::fail "$where:$number: No. Points '$value' is not a positive whole number"
                }
                set size $value
            }
            Variables {
                set state variables
            }
            Values {
                foreach {name label} {plotname Plotname flags Flags count "No. Variables" size "No. Points"} {
                    if {[set $name] eq ""} {
                        tapcal::fail "$where:$number: the plot that starts on line $first has no $label line"
                    }
                }
                if {[llength $names] != $count} {
                    tapcal::fail "$where:$number: [llength $names] variables are listed, and No. Variables is $count"
                }
                set state values
            }
            Binary {
                tapcal::fail "$where:$number: binary values, so the file must be written with 'set filetype=ascii'"
            }
            default {
                tapcal::fail "$where:$number: unknown header line '[string trim $line]'"
            }
        }
    }

    if {$state eq "none"} {
        tapcal::fail "$where: no plot"
    }

    # A file cut inside a number can still end on digits that read as a good value, so a
    # last line without its newline is taken as a truncated file.
    if {[string index $text end] ne "\n"} {
        tapcal::fail "$where:$number: the last line has no end, so the file is truncated"
    }
    lappend plots [finish $where $last $state $first $plotname $names $size $count $starts $data end]
    return $plots
}

# A point is checked once the next one starts, or its plot ends
proc tapcal::noise::check_point {where line points values count} {
    set found [expr {$values - ($points - 1) * $count}]
    if {$found != $count} {
        tapcal::fail "$where:$line: No. Variables is $count, and point [expr {$points - 1}] has $found"
    }
}

# Closes a plot at the next Title: line or at the end of the file
proc tapcal::noise::finish {where number state first plotname names size count starts data {reason title}} {
    if {$state ne "values"} {
        if {$reason eq "end"} {
            tapcal::fail "$where:$number: the file ends before the values of the plot that starts on line $first"
        }
        tapcal::fail "$where:$number: the plot that starts on line $first has no values"
    }
    set points [llength $starts]
    if {$points} {
        if {$reason eq "end" && [llength $data] < $points * $count} {
            tapcal::fail "$where:$number: the file ends inside point [expr {$points - 1}]"
        }
        check_point $where [lindex $starts end] $points [llength $data] $count
    }
    if {$points != $size} {
        if {$reason eq "end"} {
            tapcal::fail "$where:$number: the file ends after $points of $size points"
        }
        tapcal::fail "$where:$number: the values hold $points points, and No. Points is $size"
    }

    set values {}
    for {set column 0} {$column < $count} {incr column} {
        set column_values {}
        for {set i $column} {$i < [llength $data]} {incr i $count} {
            lappend column_values [lindex $data $i]
        }
        dict set values [lindex $names $column] $column_values
    }
    return [dict create name $plotname variables $names values $values starts $starts]
}

# Inputs of endpoint
proc tapcal::noise::check_spectrum {frequencies psd time capacitance lobes} {
    if {[llength $frequencies] != [llength $psd]} {
        tapcal::fail "[llength $frequencies] frequencies and [llength $psd] PSD values"
    }
    if {[llength $frequencies] < 2} {
        tapcal::fail "a spectrum needs at least 2 points, and this one has [llength $frequencies]"
    }
    set previous 0.0
    foreach frequency $frequencies density $psd {
        if {![tapcal::is_number $frequency] || $frequency <= 0} {
            tapcal::fail "frequency '$frequency' is not a positive number"
        }
        if {$frequency <= $previous} {
            tapcal::fail "frequencies do not increase at $frequency Hz"
        }
        if {![tapcal::is_number $density]} {
            tapcal::fail "PSD '$density' at $frequency Hz is not a number"
        }
        if {$density < 0} {
            tapcal::fail "PSD '$density' at $frequency Hz is negative"
        }
        set previous $frequency
    }
    foreach {name value} [list T $time C $capacitance] {
        if {![tapcal::is_number $value] || $value <= 0} {
            tapcal::fail "$name '$value' is not a positive number"
        }
    }
    if {![string is integer -strict $lobes] || $lobes < 1} {
        tapcal::fail "lobes '$lobes' is not a positive whole number"
    }
}

# PSD at f inside the segment from a to b. A segment with a zero end is linear, since
# log-log interpolation has no meaning there.
proc tapcal::noise::density {a b low high f} {
    if {$low > 0 && $high > 0} {
        return [expr {$low * exp(log($high / $low) * log($f / $a) / log($b / $a))}]
    }
    return [expr {$low + ($high - $low) * ($f - $a) / ($b - $a)}]
}

# Integral of PSD times sinc^2(pi f T) from x to y, in steps fine in both f and log f
proc tapcal::noise::near {a b low high x y time} {
    set pi [expr {acos(-1.0)}]
    set step [expr {1.0 / (40.0 * $time)}]
    set sum 0.0
    set f $x
    while {$f < $y} {
        set next [expr {min($y, $f + $step, $f * 1.05)}]
        set middle [expr {($f + $next) / 2.0}]
        set total 0.0
        foreach point [list $f $middle $next] weight {1 4 1} {
            set phase [expr {$pi * $point * $time}]
            set sinc [expr {sin($phase) / $phase}]
            set total [expr {$total + $weight * [density $a $b $low $high $point] * $sinc ** 2}]
        }
        set sum [expr {$sum + ($next - $f) / 6.0 * $total}]
        set f $next
    }
    return $sum
}

# Integral of PSD / f^2 from x to y, exact for the interpolated PSD
proc tapcal::noise::far {a b low high x y} {
    set ratio [expr {$y / $x}]
    if {$low > 0 && $high > 0} {
        set slope [expr {log($high / $low) / log($b / $a)}]
        set start [expr {$low * exp($slope * log($x / $a)) / $x}]

        # (r^e - 1) / e loses its digits as e goes to 0, so the series is used there
        set exponent [expr {$slope - 1.0}]
        set spread [expr {$exponent * log($ratio)}]
        if {abs($spread) < 1e-4} {
            return [expr {$start * log($ratio) * (1.0 + $spread / 2.0 + $spread ** 2 / 6.0)}]
        }
        return [expr {$start * (exp($spread) - 1.0) / $exponent}]
    }
    set rise [expr {($high - $low) / ($b - $a)}]
    return [expr {($low - $rise * $a) * (1.0 / $x - 1.0 / $y) + $rise * log($ratio)}]
}

# rms end-point voltage of C after integrating for T a current of one-sided PSD (A^2/Hz).
# Above LOBES / T the weight sinc^2 is replaced by its average 1 / (2 (pi f T)^2).
proc tapcal::noise::endpoint {frequencies psd time capacitance {lobes 40}} {
    check_spectrum $frequencies $psd $time $capacitance $lobes
    set pi [expr {acos(-1.0)}]
    set limit [expr {double($lobes) / $time}]

    set sum 0.0
    set tail 0.0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set a [expr {double([lindex $frequencies $i-1])}]
        set b [expr {double([lindex $frequencies $i])}]
        set low [expr {double([lindex $psd $i-1])}]
        set high [expr {double([lindex $psd $i])}]
        if {$a < $limit} {
            set sum [expr {$sum + [near $a $b $low $high $a [expr {min($b, $limit)}] $time]}]
        }
        if {$b > $limit} {
            set tail [expr {$tail + [far $a $b $low $high [expr {max($a, $limit)}] $b]}]
        }
    }

    set sum [expr {$sum + $tail / (2.0 * ($pi * $time) ** 2)}]
    return [expr {$time / $capacitance * sqrt($sum)}]
}

# Output noise of the noise bench at full scale, one dict for each plot of its raw file:
# the shared current's noise weighted by the integrate-and-dump response over T, the
# reset's sqrt(kT/C), and both together, all in volts. The bench's log prints the ramp
# node's capacitance (ramp_c_pf) and the temperature (temp_c) once for each plot, in the
# order of the plots. Hsense makes onoise_spectrum the current's density at 1 V/A.
proc tapcal::noise::bench {log raw time} {
    variable ranges
    set where [tapcal::relative $log]
    set text [tapcal::read_file $log]
    set printed [tapcal::ngspice::values $text $where {ramp_c_pf temp_c}]
    foreach name {ramp_c_pf temp_c} {
        lassign [dict get $ranges $name] least most
        set index 0
        foreach value [dict get $printed $name] {
            incr index
            if {$value < $least || $value > $most} {
                tapcal::fail "$where:[tapcal::ngspice::value_line $text $name $index]: $name = $value lies outside $least to $most"
            }
        }
    }
    set plots [read_raw $raw]
    foreach name {ramp_c_pf temp_c} {
        set count [llength [dict get $printed $name]]
        if {$count != [llength $plots]} {
            tapcal::fail "$where: $count values of $name for [llength $plots] noise plots in [tapcal::relative $raw]"
        }
    }
    set result {}
    foreach plot $plots capacitance [dict get $printed ramp_c_pf] temperature [dict get $printed temp_c] {
        set values [dict get $plot values]
        foreach name {frequency onoise_spectrum} {
            if {![dict exists $values $name]} {
                tapcal::fail "[tapcal::relative $raw]: the plot '[dict get $plot name]' has no $name"
            }
        }
        set column [lsearch -exact [dict get $plot variables] onoise_spectrum]
        lassign [dict get $ranges onoise_spectrum] least most
        foreach value [dict get $values onoise_spectrum] start [dict get $plot starts] {
            if {$value < $least || $value > $most} {
                tapcal::fail "[tapcal::relative $raw]:[expr {$start + $column}]: onoise_spectrum $value lies outside $least to $most, and a density is never negative"
            }
        }
        set capacitance [expr {$capacitance * 1e-12}]
        set psd [lmap value [dict get $values onoise_spectrum] {expr {$value * $value}}]
        if {[catch {endpoint [dict get $values frequency] $psd $time $capacitance} current options]} {
            if {[dict get $options -errorcode] ne "TAPCAL"} {
                return -options $options $current
            }
            tapcal::fail "[tapcal::relative $raw]: plot [expr {[llength $result] + 1}]: $current"
        }
        set reset [reset $capacitance $temperature]
        lappend result [dict create current $current reset $reset total [expr {hypot($current, $reset)}] \
            capacitance $capacitance temperature $temperature]
    }
    return $result
}

# rms of kT/C, temperature in degrees Celsius
proc tapcal::noise::reset {capacitance temperature} {
    return [expr {sqrt(1.380649e-23 * ($temperature + 273.15) / $capacitance)}]
}

# PSD at one frequency inside the spectrum, interpolated as endpoint does. A grid point
# within rounding gives its own value.
proc tapcal::noise::at {frequencies psd frequency} {
    foreach point $frequencies value $psd {
        if {abs($frequency / $point - 1.0) < 1e-9} {
            return $value
        }
    }
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set a [lindex $frequencies $i-1]
        set b [lindex $frequencies $i]
        if {$frequency > $a && $frequency < $b} {
            return [density $a $b [lindex $psd $i-1] [lindex $psd $i] $frequency]
        }
    }
    tapcal::fail "$frequency Hz lies outside the spectrum, [lindex $frequencies 0] to [lindex $frequencies end] Hz"
}
