# Worst setup and hold slack of the routed logic at one corner, with its
# extracted parasitics and the constraints' derate. Run by flow/run.tcl as
#   openroad -no_init -exit flow/slack.tcl
# with GROFT_ODB, GROFT_SPEF, GROFT_LIB and GROFT_SDC set.

if {[catch {
    foreach name {GROFT_ODB GROFT_SPEF GROFT_LIB GROFT_SDC} {
        if {![file readable $::env($name)]} {
            error "$name: $::env($name) can't be read"
        }
    }
    read_db $::env(GROFT_ODB)
    read_liberty $::env(GROFT_LIB)
    set ::clock_tree_built 1
    read_sdc $::env(GROFT_SDC)
    read_spef $::env(GROFT_SPEF)

    # every register must be clocked, or a slack means nothing
    set registers [llength [all_registers]]
    set clocked [llength [all_registers -clock clk]]
    if {$registers == 0 || $clocked != $registers} {
        error "[expr {$registers - $clocked}] of $registers registers have no clock"
    }

    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    puts "worst setup slack: [format %.4f [worst_slack -max]]"
    puts "worst hold slack: [format %.4f [worst_slack -min]]"
} message]} {
    puts "error: $message"
    exit 1
}
