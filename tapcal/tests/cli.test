# The command line: unknown commands and arguments, and one line for every failure

test cli-command-1 {an unknown command fails, naming it} -body {
    command_line nokit_command
} -match glob -result {2 {tapcal: unknown command 'nokit_command'*usage: tapcal*}}

test cli-command-2 {no command prints the usage and fails} -body {
    command_line
} -match glob -result {2 {usage: tapcal*}}

test cli-devices-1 {an unknown argument of devices fails, naming it} -body {
    command_line devices bogus
} -result {1 {tapcal devices: unknown argument 'bogus' (usage: tapcal devices ?-force?)}}

test cli-size-1 {an extra argument of size fails} -body {
    command_line size timer bogus
} -result {1 {tapcal size: usage: tapcal size BLOCK}}

# An empty kit must not reuse the cached device tables, and nothing may be written
test cli-size-2 {size with PDK_ROOT on an empty folder fails and leaves the sizes alone} -body {
    set empty [tapcal::path build tests empty_kit]
    file mkdir $empty
    set sizes [tapcal::path design timer sizes.tcl]
    set before [list [file mtime $sizes] [tapcal::read_file $sizes]]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $empty
    try {
        set result [command_line size timer]
    } finally {
        set env(PDK_ROOT) $saved
    }
    list {*}$result [expr {[list [file mtime $sizes] [tapcal::read_file $sizes]] eq $before}]
} -match glob -result {1 {tapcal size: *empty_kit/sky130A/libs.tech/combined/sky130.lib.spice: no such file} 1}

test cli-error-1 {an internal error prints one line naming the procedure} -setup {
    rename tapcal::netlist::command saved_netlist_command
    proc tapcal::netlist::command {arguments} {
        error "list index out of range\nwhile reading something"
    }
} -body {
    list [tapcal::main {netlist timer}]
} -cleanup {
    rename tapcal::netlist::command {}
    rename saved_netlist_command tapcal::netlist::command
} -result 1 -errorOutput "tapcal netlist: internal error: list index out of range (in netlist::command, line 2)\n"

test cli-error-2 {an error that Tapcal raises prints its message on one line} -body {
    list [tapcal::main {netlist nokit_block}]
} -result 1 -errorOutput "tapcal netlist: unknown block 'nokit_block' (known: timer)\n"

test cli-layout-1 {layout with a garbled size file fails before Magic runs, naming the file} -body {
    command_line layout timer -sizes [file join $cases sizes_garbled.tcl]
} -match glob -result {1 {tapcal layout: *sizes_garbled.tcl:*: sizes(fix_l) = '19.0 9' is not a number}}

test cli-layout-2 {layout with an unknown option fails with its usage} -body {
    command_line layout timer -bogus x
} -result {1 {tapcal layout: usage: tapcal layout BLOCK ?-sizes FILE?}}
