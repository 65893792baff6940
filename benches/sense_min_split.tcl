# ============================================================================
# sense_min_split.tcl: smallest split that the column reads right
# ============================================================================
# Usage: tclsh benches/sense_min_split.tcl CORNER [signoff sim options]
# Bisection over split_target of benches/column.sp at the nominal sample:
# a step passes when its small-split reads read right, and the figure is
# the split that the smallest passing step reached. A step whose run gives
# no figure (at a few mV the deck may refuse to aim sae) ends the search,
# and the figure is then an upper bound, printed as such.

set corner [lindex $argv 0]
set extra  [lrange $argv 1 end]
set steps  6
set work   build/sense_min_split/$corner
file mkdir $work

# one column run: small_split_errors and split_at_sae_mv, or an error
proc column_run {target} {
    global corner extra work
    set out $work/[format %.4f $target]
    set command [list signoff sim -j 1 signoff/holsram16.toml column --corner $corner \
        --samples 0 --at split_target=$target --at landing_mv=1000 --out $out {*}$extra]
    catch {exec {*}$command 2>@1} log
    set stream [open $out.log w]
    puts $stream $log
    close $stream
    if {![regexp {small_split_errors=([0-9.eE+-]+)} $log -> errors]
        || ![regexp {split_at_sae_mv=([0-9.eE+-]+)} $log -> split]} {
        error "no small-split figures at split_target $target (see $out.log)"
    }
    return [list $errors $split]
}

# the upper end must read right, or there is nothing to search
set high 0.1
set low  0.0
lassign [column_run $high] errors split
if {$errors != 0} {
    puts "error: $corner reads wrong at split_target $high"
    exit 1
}
set best $split
set bound ""
for {set step 0} {$step < $steps} {incr step} {
    set middle [expr {($low + $high) / 2.0}]
    if {[catch {column_run $middle} result]} {
        set bound [format " (at most: the search stopped at split_target %.1f mV, %s)" \
            [expr {$middle * 1000}] $result]
        break
    }
    lassign $result errors split
    if {$errors == 0} {
        set high $middle
        set best $split
    } else {
        set low $middle
    }
    puts [format "%s: split_target %.1f mV, split %.1f mV, errors %d" \
        $corner [expr {$middle * 1000}] $split [expr {int($errors)}]]
}
puts [format "%s: sense_min_split_mv = %.1f%s" $corner $best $bound]
