# Sizing: hand values, the committed sizes, and garbled files

test size-current-1 {the nominal current is C vref / (N Tclk)} {
    format %.4g [tapcal::block::timer::nominal_current {c_ramp 2.0e-12 vref 0.9 count 16 tclk 100e-9}]
} 1.125e-06

test size-read-1 {a size that is not a number fails} -body {
    tapcal::size::read timer [file join $cases sizes_garbled.tcl]
} -returnCodes error -match glob -result {*sizes(fix_l) = '19.0 9' is not a number}

test size-read-2 {a missing size fails} -body {
    tapcal::size::read timer [file join $cases sizes_missing.tcl]
} -returnCodes error -match glob -result {*no sizes(*)}

test size-spec-1 {a garbled spec fails with its line} -body {
    tapcal::load_spec timer [file join $cases spec_garbled.tcl]
} -returnCodes error -match glob -result {*spec_garbled.tcl:3: *}

test size-committed-1 {the committed sizes are what tapcal size writes now} {
    tapcal::devices::command {}
    set spec [tapcal::load_spec timer]
    set fresh [tapcal::block::timer::sizes $spec]
    set committed [tapcal::size::read timer]
    set differ {}
    dict for {key value} $fresh {
        if {$value != [dict get $committed $key]} {
            lappend differ $key
        }
    }
    set differ
} {}

test size-margin-1 {at the headroom corner the fixed and trim devices keep the margin asked for} {
    set spec [tapcal::load_spec timer]
    set point [tapcal::block::timer::predict $spec [tapcal::size::read timer] [tapcal::block::timer::headroom_corner $spec] [dict get $spec trim_high]]
    list [expr {abs([dict get $point margin_fix] - [dict get $spec src_margin]) < 0.002}] \
        [expr {abs([dict get $point margin_trim] - [dict get $spec src_margin]) < 0.002}]
} {1 1}

test size-noise-1 {the predicted noise at full scale stays under the spec's bound at every CI corner} {
    set spec [tapcal::load_spec timer]
    set sizes [tapcal::size::read timer]
    set over {}
    foreach corner [tapcal::kit::ci_corners] {
        set noise [dict get [tapcal::block::timer::predict $spec $sizes $corner [tapcal::block::timer::calibrated_ratio $spec $sizes $corner]] noise]
        if {$noise >= [dict get $spec src_noise]} {
            lappend over [dict get $corner name]
        }
    }
    set over
} {}

test size-stack-1 {a stack of two keeps the thermal floor and a quarter of the flicker above it} {
    tapcal::block::timer::stack_noise {10.0 5.0 1.0 1.0 2.0} 2
} {3.25 2.0 1.0 1.0 2.0}

# the calibrated current of a corner is its capacitance over the nominal one
test size-ratio-1 {the current that calibrates a corner follows its capacitor} {
    set spec [tapcal::load_spec timer]
    set sizes [tapcal::size::read timer]
    set side [tapcal::kit::mim_side 2.0e-12]
    set ratio [tapcal::block::timer::calibrated_ratio $spec $sizes [tapcal::kit::corner ss_hot]]
    format %.4f [expr {$ratio / ([tapcal::kit::mim_capacitance $side high] / 2.0e-12)}]
} 1.0000

test netlist-fill-1 {a template with a size that is not given fails} -body {
    tapcal::netlist::fill [file join $cases template_missing.tpl] {cell x width 1}
} -returnCodes error -match glob -result {*no value for length}

test netlist-fill-2 {a filled template has no placeholder left} {
    set text [tapcal::netlist::fill [file join $cases template_missing.tpl] {cell x width 1 length 0.5}]
    list [regexp {\{} $text] [regexp {w=1 l=0.5} $text]
} {0 1}

# The committed spec with one setting changed, dropped (value -) or renamed, written under
# build/tests. Returns the file and a message with that line's number written as LINE.
proc spec_variant {name key value {rename {}}} {
    set lines [split [tapcal::read_file [tapcal::path design timer spec.tcl]] \n]
    set index [lsearch -regexp $lines "^set spec\\($key\\) "]
    if {$value eq "-"} {
        set lines [lreplace $lines $index $index]
    } elseif {$rename ne ""} {
        lset lines $index [string map [list "spec($key)" "spec($rename)"] [lindex $lines $index]]
    } else {
        lset lines $index "set spec($key) $value"
    }
    set file [tapcal::path build tests spec_$name.tcl]
    tapcal::write_file $file [join $lines \n]
    catch {tapcal::load_spec timer $file} message
    return [string map [list [file tail $file]:[expr {$index + 1}]: [file tail $file]:LINE:] $message]
}

test size-spec-2 {a negative ramp capacitor fails, naming the file and line} -body {
    spec_variant negative_cap c_ramp -2.0e-12
} -match glob -result {*spec_negative_cap.tcl:LINE: spec(c_ramp) = -2.0e-12 is out of its range, 0.1e-12 to 100e-12}

test size-spec-3 {a missing reference voltage fails, naming the file} -body {
    spec_variant no_vref vref -
} -match glob -result {*spec_no_vref.tcl: no spec(vref)}

test size-spec-4 {NaN fails as not a number, naming the file and line} -body {
    spec_variant nan casc_gmid NaN
} -match glob -result {*spec_nan.tcl:LINE: spec(casc_gmid) = 'NaN' is not a number}

test size-spec-5 {a length that the device tables do not hold fails} -body {
    spec_variant casc_length casc_l 3
} -match glob -result {*spec_casc_length.tcl:LINE: spec(casc_l) = 3 is not a length of the device tables*}

test size-spec-6 {a count that is not a whole number fails} -body {
    spec_variant count count 16.5
} -match glob -result {*spec_count.tcl:LINE: spec(count) = 16.5 is not a whole number from 2 to 1024}

test size-spec-7 {a misspelt key fails instead of being ignored} -body {
    spec_variant misspelt switch_w 1 swtich_w
} -match glob -result {*spec_misspelt.tcl:LINE: spec(swtich_w) is not a setting of the timer}

proc check_spec {spec file} {
    tapcal::size::check_values [dict remove $spec kit] [tapcal::block::timer::spec_settings] $file spec "the timer"
}

# Each numeric key set to the ends of its range passes, and just past either end fails
test size-spec-8 {every range holds at its ends and fails just past them} {
    set file [tapcal::path design timer spec.tcl]
    set base [tapcal::load_spec timer]
    set wrong {}
    dict for {key rule} [tapcal::block::timer::spec_settings] {
        lassign $rule kind low high
        if {$kind in {table corner}} {
            continue
        }
        set step [expr {$kind eq "integer" ? 1 : 1e-6 * max(abs($low), abs($high), 1e-12)}]
        foreach value [list $low $high] {
            if {[catch {check_spec [dict replace $base $key $value] $file}]} {
                lappend wrong "$key = $value fails"
            }
        }
        foreach value [list [expr {$low - $step}] [expr {$high + $step}]] {
            if {![catch {check_spec [dict replace $base $key $value] $file}]} {
                lappend wrong "$key = $value passes"
            }
        }
    }
    set wrong
} {}


test size-spec-9 {a headroom corner that the limits do not name fails} -body {
    spec_variant corner headroom_corner nokit_corner
} -match glob -result {*spec_corner.tcl:LINE: spec(headroom_corner) = 'nokit_corner' is not a corner of signoff/timer.limits.toml}

# The committed spec with a noise bound under what the sizing reaches, in a copy of the
# project, so that the committed sizes stay as they are
test size-noise-2 {tapcal size fails and writes nothing when the noise at full scale exceeds the spec's bound} {
    set copy [tapcal::path build tests size_noise]
    file delete -force $copy
    file mkdir $copy/build $copy/design
    foreach folder {tapcal signoff} {
        file copy [tapcal::path $folder] $copy/$folder
    }
    file copy [tapcal::path design timer] $copy/design/timer
    file copy [tapcal::path build devices] $copy/build/devices
    set file $copy/design/timer/spec.tcl
    tapcal::write_file $file [string map {"set spec(src_noise) 0.25e-3" "set spec(src_noise) 0.15e-3"} [tapcal::read_file $file]]
    set before [tapcal::read_file $copy/design/timer/sizes.tcl]
    lassign [child_run [info nameofexecutable] $copy/tapcal/tapcal size timer] code output
    list $code [regexp {noise at full scale would be 0\.1\d\d mV at \S+, over the 0.150 mV} $output] \
        [expr {[tapcal::read_file $copy/design/timer/sizes.tcl] eq $before}]
} {1 1 1}

# Reading spec and size files

test size-spec-10 {a key set twice fails at its second line} -body {
    set file [tapcal::path build tests spec_twice.tcl]
    tapcal::write_file $file "set spec(kit) sky130\nset spec(vdd) 1.8\n# again\nset spec(vdd) 1.9\n"
    tapcal::load_spec timer $file
} -returnCodes error -result {build/tests/spec_twice.tcl:4: spec(vdd) is set again, after line 2}

# A loop would run for ever, so only set lines may stand in a file of settings
test size-spec-11 {a spec with a loop or a command substitution fails at its line instead of running} -body {
    set loop [tapcal::path build tests spec_loop.tcl]
    tapcal::write_file $loop "set spec(kit) sky130\nwhile 1 {}\n"
    set command [tapcal::path build tests spec_command.tcl]
    tapcal::write_file $command "set spec(kit) sky130\nset spec(vdd) \[expr {1.8}\]\n"
    list [catch {tapcal::load_spec timer $loop} one] $one [catch {tapcal::load_spec timer $command} other] $other
} -result {1 {build/tests/spec_loop.tcl:2: only 'set spec(key) value' lines may stand here} 1 {build/tests/spec_command.tcl:2: only 'set spec(key) value' lines may stand here}}

test size-spec-12 {a hexadecimal count fails as not a number} -body {
    spec_variant hex count 0x10
} -match glob -result {*spec_hex.tcl:LINE: spec(count) = '0x10' is not a number}

# Sizing against hand values

# 1 / (1 + 1e-5 / 1e-7)^2 = 1 / 101^2, and the other way round 1 / (1 + 1e-7 / 1e-5)^2
test size-cascode-1 {the cascode's noise share is its loop gain in power, for unequal values in either order} {
    list [format %.6e [tapcal::block::timer::cascode_share 1e-5 1e-7]] [format %.6f [tapcal::block::timer::cascode_share 1e-7 1e-5]]
} [list [format %.6e [expr {1.0 / 101.0 ** 2}]] [format %.6f [expr {1.0 / 1.01 ** 2}]]]

test size-cascode-2 {a share of a device with no gain fails} -body {
    tapcal::block::timer::cascode_share 1e-5 0
} -returnCodes error -match glob -result {*have no noise share}

# The source's saturation voltage is what the steering switch leaves less the cascode's and
# two margins. A margin that leaves 1 mV under the least fails, and one that leaves 1 mV over
# gets past that check.
test size-vdsat-1 {sizing fails when the source would have less than its least saturation voltage} {
    set spec [tapcal::load_spec timer]
    set sizes [tapcal::size::read timer]
    set corner [tapcal::block::timer::headroom_corner $spec]
    set high [expr {[dict get $spec trim_high] * [tapcal::block::timer::nominal_current $spec]}]
    lassign [tapcal::block::timer::steer_node $spec $sizes $corner $high] node
    set cascode [tapcal::devices::at_gmid $corner pfet [dict get $spec casc_l] [dict get $spec casc_gmid]]
    set room [expr {[dict get $corner vdd] - $node - [dict get $cascode vdsat]}]
    set least $tapcal::block::timer::least_vdsat
    set results {}
    foreach leave {-0.001 0.001} {
        set margin [expr {($room - $least - $leave) / 2.0}]
        set failed [catch {tapcal::block::timer::sizes [dict replace $spec src_margin $margin]} message]
        lappend results [expr {$failed && [string match "*too little for the cascode and the source" $message]}]
    }
    list $least $results
} {0.05 {1 0}}

# A bound between the two largest corners' noise passes every corner but the largest, which
# must not be tt for the case to tell a gate at every corner from one at tt alone
test size-noise-3 {the noise bound is held at every CI corner, not at tt alone} {
    set spec [tapcal::load_spec timer]
    set sizes [tapcal::size::read timer]
    set noises {}
    foreach corner [tapcal::kit::ci_corners] {
        set ratio [tapcal::block::timer::calibrated_ratio $spec $sizes $corner]
        lappend noises [dict get $corner name] [dict get [tapcal::block::timer::predict $spec $sizes $corner $ratio] noise]
    }
    set order [lsort -stride 2 -index 1 -real -decreasing $noises]
    lassign $order largest most - next
    if {$largest eq "tt"} {
        error "tt has the largest noise, so the case can't tell the two gates apart"
    }
    set bound [expr {($most + $next) / 2}]
    list [catch {tapcal::block::timer::size [dict replace $spec src_noise $bound]} message] \
        [string match "*noise at full scale would be * mV at $largest,*" $message]
} {1 1}
