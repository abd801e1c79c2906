#------------------------------------------------------------------------------
# lib.tcl  Helpers of the tclsh test suites
#------------------------------------------------------------------------------

set ncases 0

# One case line for tests/run-all, named PREFIX_NAME
proc report {name result} {
    global ncases prefix
    incr ncases
    puts "case ${prefix}_$name $result"
}
