# ============================================================================
# xschem_test.tcl -- subcircuits restored from xschem netlists
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts xschem.tcl]
source [file join $root tests lib check.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] xschem_test_[pid]]
file mkdir $folder
proc written {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Header with a continued port list, body kept, .end dropped
set leaf [written leaf.spice "** sch_path: /x/leaf.sch\n**.subckt leaf A B\n*+ C D\n*.iopin A\nXM1 A B C D sg13_lv_nmos w=1u l=0.13u\n**.ends\n.end\n"]
set lines [split [xschem::subckt $leaf] \n]
check header_line   {[lindex $lines 1] eq ".subckt leaf A B"}
check continuation  {[lindex $lines 2] eq "+ C D"}
check pin_comment   {[lindex $lines 3] eq "*.iopin A"}
check device_kept   {[lindex $lines 4] eq "XM1 A B C D sg13_lv_nmos w=1u l=0.13u"}
check ends_restored {[lindex [lsearch -all -inline -not -exact $lines {}] end] eq ".ends"}
check no_end        {[lsearch -exact $lines .end] < 0}

# A comment starting with *+ after the header is left alone
set late [written late.spice "**.subckt late A\nXR1 A 0 rhigh\n*+ note\n**.ends\n"]
check late_plus     {[lindex [split [xschem::subckt $late] \n] 2] eq "*+ note"}

# Garbled or missing netlists
fails missing_file  {xschem::subckt [file join $folder none.spice]}
fails no_subckt     {xschem::subckt [written plain.spice "XM1 A B C D sg13_lv_nmos\n.end\n"]}
fails no_ends       {xschem::subckt [written open.spice "**.subckt open A\nXM1 A A A A sg13_lv_nmos\n"]}

file delete -force $folder
