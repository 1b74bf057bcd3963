# Sizing: hand values, the committed sizes, and garbled files

test size-current-1 {the nominal current is C vref / (N Tclk)} {
    format %.4g [tapcal::size::nominal_current {c_ramp 2.0e-12 vref 0.9 count 16 tclk 100e-9}]
} 1.125e-06

test size-read-1 {a size that is not a number fails} -body {
    tapcal::size::read [file join $cases sizes_garbled.tcl]
} -returnCodes error -match glob -result {*sizes(src_l) = '19.0 9' is not a positive number}

test size-read-2 {a missing size fails} -body {
    tapcal::size::read [file join $cases sizes_missing.tcl]
} -returnCodes error -match glob -result {*no sizes(*)}

test size-spec-1 {a garbled spec fails with its line} -body {
    tapcal::load_spec timer [file join $cases spec_garbled.tcl]
} -returnCodes error -match glob -result {*spec_garbled.tcl:3: *}

test size-committed-1 {the committed sizes are what tapcal size writes now} {
    tapcal::devices::command {}
    set spec [tapcal::load_spec timer]
    set fresh [tapcal::size::channel $spec [tapcal::kit::corner tt]]
    set committed [tapcal::size::read]
    set differ {}
    dict for {key value} $fresh {
        if {$value != [dict get $committed $key]} {
            lappend differ $key
        }
    }
    set differ
} {}

test size-stack-1 {the source stack has the area and gm/ID asked for} {
    set spec [tapcal::load_spec timer]
    set sizes [tapcal::size::read]
    set area [expr {[dict get $sizes src_w] * [dict get $sizes src_l] * [dict get $spec src_stack]}]
    expr {abs($area / [dict get $spec src_area] - 1.0) < 0.01}
} 1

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
    spec_variant nan src_gmid NaN
} -match glob -result {*spec_nan.tcl:LINE: spec(src_gmid) = 'NaN' is not a number}

test size-spec-5 {a length that the device tables do not hold fails} -body {
    spec_variant casc_length casc_l 3
} -match glob -result {*spec_casc_length.tcl:LINE: spec(casc_l) = 3 is not a length of the device tables*}

test size-spec-6 {a count that is not a whole number fails} -body {
    spec_variant count count 16.5
} -match glob -result {*spec_count.tcl:LINE: spec(count) = 16.5 is not a whole number from 2 to 1024}

test size-spec-7 {a misspelt key fails instead of being ignored} -body {
    spec_variant misspelt switch_w 1 swtich_w
} -match glob -result {*spec_misspelt.tcl:LINE: spec(swtich_w) is not a setting of the timer}

# Each numeric key set to the ends of its range passes, and just past either end fails
test size-spec-8 {every range holds at its ends and fails just past them} {
    set file [tapcal::path design timer spec.tcl]
    set base [tapcal::load_spec timer]
    set wrong {}
    dict for {key rule} $tapcal::size::needs {
        lassign $rule kind low high
        if {$kind eq "table"} {
            continue
        }
        set step [expr {$kind eq "integer" ? 1 : 1e-6 * max(abs($low), abs($high), 1e-12)}]
        foreach value [list $low $high] {
            if {[catch {tapcal::size::check_spec [dict replace $base $key $value] $file}]} {
                lappend wrong "$key = $value fails"
            }
        }
        foreach value [list [expr {$low - $step}] [expr {$high + $step}]] {
            if {![catch {tapcal::size::check_spec [dict replace $base $key $value] $file}]} {
                lappend wrong "$key = $value passes"
            }
        }
    }
    set wrong
} {}

