set results $::env(FLOW_RESULTS)
set out $::env(FLOW_REPORTS)

proc figure {name value} {
    puts "$name = $value"
}

# layout checks
if {$::env(FLOW_CHECK) eq "layout"} {
    read_db $results/6_final.odb
    set block [ord::get_db_block]

    set antennas [check_antennas -report_file $out/antennas.log]
    figure antenna_violations $antennas

    set unrouted 0
    foreach net [$block getNets] {
        if {[$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} { incr unrouted }
    }
    figure unrouted_nets $unrouted

    set cells 0
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL ENDCAP}} continue
        if {[string match sky130_fd_sc_hd__decap_* [[$inst getMaster] getName]]} continue
        incr cells
    }
    figure cells $cells

    set core [$block getCoreArea]
    set micron [$block getDbUnitsPerMicron]
    figure core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
    exit
}

# timing at one corner
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $out/6_final.spef

set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# the sdc sets loads after the first extraction, so the parasitics are read again
read_spef $out/6_final.spef

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 > $out/hold.rpt
report_checks -path_delay min -through $gate_enable -digits 3 > $out/latch_clock_gate.rpt

figure setup_ns [format %.3f [worst_slack -max]]
figure hold_ns [format %.3f [worst_slack -min]]
