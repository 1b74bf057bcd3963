# Loop model of tapcal converge, against hand calculations and the d_cosim deck of the controller

proc loop_settings {args} {
    tapcal::loop::parameters $args
}

# Error of each calibration cycle, in V
proc loop_errors {result} {
    set errors {}
    foreach cycle [dict get $result history] {
        if {[dict get $cycle kind] eq "calibration"} {
            lappend errors [dict get $cycle error]
        }
    }
    return $errors
}

proc loop_close {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value against $expected"
}

# Settings

test loop-parameters-1 {a garbled or missing value and an unknown option each fail, naming the option} {
    set messages {}
    foreach arguments {{-g abc} {-g} {-bogus 1} {-cycles 2.5} {-g 0x1} {-tau 1e400} {-slew NaN} {g 0.5}} {
        catch {loop_settings {*}$arguments} message
        lappend messages $message
    }
    join $messages \n
} {-g 'abc' is not a number
option '-g' needs a value
unknown option '-bogus' (known: -g, -slew, -tau, -delta, -need, -start, -low, -high, -pedestal, -vref, -tclk, -cycles, -settle)
-cycles '2.5' is not a whole number
-g '0x1' is not a number
-tau '1e400' is not a number
-slew 'NaN' is not a number
unknown option 'g' (known: -g, -slew, -tau, -delta, -need, -start, -low, -high, -pedestal, -vref, -tclk, -cycles, -settle)}

test loop-parameters-2 {each range holds at its ends and fails just past them} {
    set wrong {}
    foreach {name inside outside} {
        g 4 4.001  g -4 -4.001  slew 1e-4 0.99e-4  tau 0 -1e-12  tau 2e-6 2.001e-6  delta 0.1 0.1001
        need 0.25 0.2499  need 4 4.001  cycles 4 3  cycles 1000 1001  settle 1e-5 0.99e-5  vref 1.8 1.801
    } {
        if {[catch {loop_settings -$name $inside} message]} {
            lappend wrong "$name $inside: $message"
        }
        if {![catch {loop_settings -$name $outside} message]} {
            lappend wrong "$name $outside accepted"
        } elseif {![string match "-$name $outside is out of its range*" $message]} {
            lappend wrong "$name $outside: $message"
        }
    }
    set wrong
} {}

test loop-parameters-3 {the trim range must hold the start, and its ends must be in order} {
    set messages {}
    foreach arguments {{-low 1.45 -high 1.45} {-start 0.7} {-start 1.46} {-low 0.8}} {
        catch {loop_settings {*}$arguments} message
        lappend messages $message
    }
    lappend messages [dict get [loop_settings -start 1.45] start]
    join $messages \n
} {-low 1.45 is not below -high 1.45
-start 0.7 lies outside -low 0.72 to -high 1.45
-start 1.46 lies outside -low 0.72 to -high 1.45
-start 0.72 lies outside -low 0.8 to -high 1.45
1.45}

# Controller rule and picks

test loop-window-1 {ready rises on the third flag-free cycle in a row and falls on the second outside} {
    set traces {}
    foreach sequence {{0 0 0} {0 0 1 0 0 0} {0 0 0 1 0 1 1} {0 0 0 1 1 0 0} {1 1 0 0 0}} {
        set counts {0 0 0}
        set trace {}
        foreach outside $sequence {
            set counts [tapcal::loop::window $counts $outside]
            append trace [lindex $counts 2]
        }
        lappend traces $trace
    }
    set traces
} {001 000001 0011110 0011000 00001}

test loop-pick-1 {the slope error of larger magnitude is kept, in either order and either sign} {
    lmap values {{0.2 -0.5} {-0.5 0.2} {0.5 -0.2} {-0.2 0.5} {0.3 0.3}} {
        tapcal::loop::largest $values
    }
} {-0.5 -0.5 0.5 0.5 0.3}

test loop-pick-2 {no measured value is an error} {
    list [catch {tapcal::loop::largest {}} message] $message
} {1 {no value to pick the largest from}}

test loop-settle-1 {settling is the first cycle after the last one outside, and the run's length when never} {
    list [tapcal::loop::settled {5 0.5 2 0.1} 1 22] [tapcal::loop::settled {0.5 5 0.1 -0.1} 1 22] \
        [tapcal::loop::settled {0.1 -0.5} 1 22] [tapcal::loop::settled {0.1 -5} 1 22] \
        [tapcal::loop::settled {-1 1} 1 22]
} {4 3 1 22 1}

# Hand calculations

# With no trim pole the error follows e(k+1) = e(k) - slew tanh(g e(k) / slew), from
# 0.9 - 0.72 * 0.9 = 0.252 V. These values were worked out from that recursion alone.
test loop-hand-1 {with no pole, the errors follow the slewing recursion} {
    set errors [loop_errors [tapcal::loop::run [loop_settings -tau 0]]]
    set wrong {}
    foreach value [lrange $errors 0 8] expected {0.252 0.156462688 0.073924544 0.023540936 0.006066432
            0.001519745 0.000379986 0.000094997 0.000023749} {
        set verdict [loop_close $value $expected 1e-9]
        if {$verdict ne "ok"} {
            lappend wrong $verdict
        }
    }
    set wrong
} {}

# Cycle 6 is the first within 3.6 mV, so ready rises at cycle 8, and cycle 7 is the first within
# 0.9 mV. A slew of 0.05 V needs two more cycles, by the same recursion.
test loop-hand-2 {ready and settling cycles follow the hand recursion, for two slews} {
    set result {}
    foreach slew {0.1 0.05} {
        set run [tapcal::loop::run [loop_settings -tau 0 -slew $slew]]
        lappend result [dict get $run ready_cycles] [dict get $run settle_cycles]
    }
    set result
} {8 7 10 9}

# Without a pole the linear map of one cycle has the eigenvalues 1 - g and 0. With a pole tau the
# map of {1 - command, command - trim} is {{1 - g, -g q}, {g p, g p q + s}}, with
# q = tau / 16 Tclk (exp(-2 Tclk / tau) - exp(-18 Tclk / tau)),
# p = exp(-4 Tclk / tau) tau / Tclk (1 - exp(-Tclk / tau)) and s = exp(-24 Tclk / tau).
# Its largest eigenvalue, worked out separately, is 0.2499645 at g = 0.75 and 80 ns,
# 0.1906062 at g = 1.2 and 150 ns, and 0.4190648 at g = 0.5 and 1 us.
test loop-hand-3 {the contraction per cycle is |1 - g| without a pole and the pole map's eigenvalue with one} {
    set wrong {}
    foreach {g tau expected} {
        0.5 0 0.5  1.2 0 0.2  1.5 0 0.5  0.75 80e-9 0.2499645  1.2 150e-9 0.1906062  0.5 1e-6 0.4190648
    } {
        set verdict [loop_close [tapcal::loop::contraction [loop_settings -g $g -tau $tau]] $expected 2e-6]
        if {$verdict ne "ok"} {
            lappend wrong "g $g, tau $tau: $verdict"
        }
    }
    set wrong
} {}

# A slow pole and a small slew each cost cycles, and the model must not take one for the other.
# The expected cycles come from the pole map above with the tanh step, iterated apart from the
# model: tau = 1 us with no slew limit overshoots and settles a cycle after ready, while a slew
# of 0.02 V walks 20 mV a cycle.
test loop-hand-4 {a slow pole and a small slew, each alone and together, give their own cycles} {
    set result {}
    foreach {tau slew} {1e-6 2 0 0.02 1e-6 0.02 0 2} {
        set run [tapcal::loop::run [loop_settings -tau $tau -slew $slew]]
        lappend result [list [dict get $run ready_cycles] [dict get $run settle_cycles]]
    }
    set result
} {{8 9} {17 16} {17 17} {7 6}}

# One update from 0.252 V moves the ratio by 0.1 tanh(1.89) / 0.9 = 0.1061526, so the slave of
# the next cycle runs 100 (0.8261526 - 1) = -17.3847% slow.
test loop-hand-5 {a ready forced after the first cycle leaves the first update's error on the slave} {
    set run [tapcal::loop::run [loop_settings -tau 0] 1]
    list [dict get $run ready_cycles] [loop_close [dict get $run slope_error] -17.3847 1e-4]
} {1 ok}

# The master calibrates to vref less its pedestal, so the slave is slow by pedestal / vref.
test loop-hand-6 {a pedestal of 0.9 mV leaves the slave 0.1% slow, and the calibrating ratio scales the current} {
    set slow [tapcal::loop::run [loop_settings -pedestal 0.9e-3]]
    set scaled [tapcal::loop::run [loop_settings -need 1.12]]
    list [loop_close [lindex [dict get $slow measured] end] -0.1 1e-6] \
        [loop_close [lindex [dict get $scaled measured] end] 0 1e-6]
} {ok ok}

# Divergence

test loop-diverge-1 {g just past 2, at 0 and below 0 is reported and fails, while g just under 2 runs} {
    set result {}
    foreach g {2.01 0 -0.1 1.99} {
        lassign [command_line converge -g $g -cycles 4] code output
        lappend result $code [regexp -inline {does not converge at g = \S+|contraction = \S+} $output]
    }
    set result
} {1 {{does not converge at g = 2.01,}} 1 {{does not converge at g = 0,}} 1 {{does not converge at g = -0.1,}} 0 {{contraction = 0.99}}}

test loop-command-1 {tapcal converge prints the cycles, the residual and the planted fault's error} {
    lassign [command_line converge] code output
    set values [tapcal::ngspice::values $output converge {ready_cycles settle_cycles contraction
        after_ready_error_pct slope_error_pct residual_bound_pct early_slope_error_pct}]
    list $code [dict get $values ready_cycles] [dict get $values settle_cycles] \
        [format %.4f [dict get $values contraction]] [format %.5f [dict get $values residual_bound_pct]] \
        [expr {abs([dict get $values slope_error_pct]) <= [dict get $values residual_bound_pct]}] \
        [expr {[dict get $values early_slope_error_pct] < -10}]
} {0 8.0 7.0 0.2500 0.00625 1 1}

test loop-command-2 {a bad option stops tapcal converge with one line} {
    command_line converge -slew 0
} {1 {tapcal converge: -slew 0 is out of its range, 1e-4 to 2}}

# The d_cosim deck

# Runs of tests/cases/loop_cosim.sp, with the model's settings for each. The deck has no kit.
set loop_cosim_runs {
    g0p50 {-g 0.5 -slew 0.1 -tau 50e-9 -need 1}
    g0p75 {-g 0.75 -slew 0.1 -tau 50e-9 -need 1}
    g1p20 {-g 1.2 -slew 0.05 -tau 80e-9 -need 1.12}
}

# Parameter line of the deck for one run
proc loop_cosim_line {settings hold} {
    set p [loop_settings {*}$settings]
    dict with p {
        return ".param g=$g slew=$slew tau=$tau delta=$delta need=$need start=$start low=$low high=$high hold=$hold cycles=$cycles"
    }
}

# Every run at once, on the first call. A failed batch is kept and every later call fails with
# its message.
proc loop_cosim {name} {
    global loop_cosim_batch loop_cosim_runs cases
    if {![info exists loop_cosim_batch]} {
        set code [catch {
            set model [tapcal::path build rtl timer_ctrl.so]
            if {![file isfile $model]} {
                error "[tapcal::relative $model]: no such file (make controller builds it)"
            }
            set text [string map [list \$ROOT [tapcal::root]] [tapcal::read_file [file join $cases loop_cosim.sp]]]
            if {[llength [regexp -all -line -inline {^\.param g=.*$} $text]] != 1} {
                error "loop_cosim.sp: expected one line of loop parameters"
            }
            if {[llength [regexp -all -line -inline {^tran 1n \$&stop 0 1n$} $text]] != 1} {
                error "loop_cosim.sp: expected one tran line at a 1 ns step"
            }
            set jobs {}
            foreach {run settings} [concat $loop_cosim_runs {hold {-g 0.75} fine {-g 0.75}}] {
                set line [loop_cosim_line $settings [expr {$run eq "hold"}]]
                set deck [regsub -line {^\.param g=.*$} $text $line]
                if {$run eq "fine"} {
                    set deck [string map [list "tran 1n \$&stop 0 1n" "option reltol=1e-4\ntran 0.25n \$&stop 0 0.25n"] $deck]
                }
                lappend jobs case_loop_$run $deck
            }
            set results {}
            foreach {job log} [tapcal::ngspice::batch $jobs] {
                dict set results [string range $job 10 end] [loop_cosim_read $log $job]
            }
            set results
        } result options]
        set loop_cosim_batch [list $code $result $options]
    }
    lassign $loop_cosim_batch code result options
    if {$code} {
        return -options $options $result
    }
    return [dict get $result $name]
}

# Cycle kinds, master end voltages, slave errors and ready of one run, with the cycles of ready
# and of settling counted as the model counts them
proc loop_cosim_read {log where} {
    set values [tapcal::ngspice::values $log $where {cycle_kind master_end slave_error_pct ready_state}]
    set kinds [dict get $values cycle_kind]
    set ready [dict get $values ready_state]
    if {[llength $kinds] != 22 || [llength $ready] != 22} {
        error "$where: [llength $kinds] cycles, not 22"
    }
    set errors [lmap value [dict get $values master_end] {expr {0.9 - $value}}]
    set ready_cycles 22
    set calibrations 0
    foreach kind $kinds state $ready {
        if {$kind == 0} {
            incr calibrations
        }
        if {$state > 0.9 && $ready_cycles == 22} {
            set ready_cycles $calibrations
        }
    }
    dict create errors $errors measured [dict get $values slave_error_pct] ready_cycles $ready_cycles \
        settle_cycles [tapcal::loop::settled $errors 0.9e-3 22] kinds $kinds
}

test loop-cosim-1 {ready and settling cycles of the model lie within one cycle of the co-simulation} {
    set wrong {}
    set seen {}
    foreach {run settings} $loop_cosim_runs {
        set model [tapcal::loop::run [loop_settings {*}$settings]]
        set deck [loop_cosim $run]
        foreach name {ready_cycles settle_cycles} {
            set predicted [dict get $model $name]
            set simulated [dict get $deck $name]
            lappend seen "$run $name $simulated"
            if {abs($predicted - $simulated) > 1 || $simulated == 22} {
                lappend wrong "$run $name: model $predicted, deck $simulated"
            }
        }
    }
    set wrong
} {}

# Tolerances of the model against the deck. The deck's edges come from a digital clock, so the
# master charges for exactly 16 clocks and the master errors agree to a few uV. The deck's loop
# carries 1 to 3 uV of numerical noise from one step setting to another, which is 3e-4% on a
# slave slope, so only the g = 0.5 run's residual of about 0.05% is resolved against a factor of 2.
proc loop_error_tolerance {error} {
    expr {2e-5 + 1e-3 * abs($error)}
}
set loop_slave_tolerance 4e-3

test loop-cosim-2 {every master error and slave slope of the model matches the co-simulation} {
    set wrong {}
    foreach {run settings} $loop_cosim_runs {
        set model [tapcal::loop::run [loop_settings {*}$settings]]
        set deck [loop_cosim $run]
        foreach predicted [loop_errors $model] simulated [dict get $deck errors] {
            if {$predicted eq "" || $simulated eq ""} {
                lappend wrong "$run: the cycle counts differ"
                break
            }
            if {abs($predicted - $simulated) > [loop_error_tolerance $predicted]} {
                lappend wrong "$run: error $simulated V against $predicted V"
            }
        }
        set predicted [dict values [dict get $model measured]]
        set simulated [dict get $deck measured]
        if {[llength $predicted] != [llength $simulated]} {
            lappend wrong "$run: measure cycles $simulated against $predicted"
            continue
        }
        foreach one $predicted other $simulated {
            if {abs($one - $other) > $::loop_slave_tolerance} {
                lappend wrong "$run: slave $other% against $one%"
            }
        }
    }
    set wrong
} {}

# A quarter of the step with a tenth of reltol moves no figure by more than a tenth of its
# tolerance in loop-cosim-2
test loop-cosim-4 {the co-simulation has converged at its step} {
    set coarse [loop_cosim g0p75]
    set fine [loop_cosim fine]
    set wrong {}
    foreach one [dict get $coarse errors] other [dict get $fine errors] {
        if {$one eq "" || $other eq "" || abs($one - $other) > [loop_error_tolerance $one] / 10} {
            lappend wrong "error $one V against $other V"
        }
    }
    foreach one [dict get $coarse measured] other [dict get $fine measured] {
        if {$one eq "" || $other eq "" || abs($one - $other) > $::loop_slave_tolerance / 10} {
            lappend wrong "slave $one% against $other%"
        }
    }
    list [dict get $fine ready_cycles] [dict get $fine settle_cycles] $wrong
} {8 7 {}}

# Design review, DR15: a master that ends 10% high must set above in every cycle. The sense switch
# closes half a clock before the strobe, so the gm stage has seen the error by then.
test loop-cosim-3 {with the master held 10% high ready never rises} {
    set deck [loop_cosim hold]
    set far [lmap error [dict get $deck errors] {expr {abs($error + 0.09) < 1e-3}}]
    list [dict get $deck ready_cycles] [lsort -unique $far] [lsort -unique [dict get $deck kinds]]
} {22 1 {0.0 1.0}}

# The controller alone

test controller-icarus-1 {the Icarus testbench of timer_ctrl passes every check} {
    tapcal::require_tool iverilog
    lassign [child_run bash [tapcal::path rtl check.sh] [tapcal::path build rtl]] code output
    list $code [regexp -inline {[0-9]+ passed, 0 failed$} [string trim $output]]
} {0 {{1017 passed, 0 failed}}}
