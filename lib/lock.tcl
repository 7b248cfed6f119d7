# ----------------------------------------------------------------------------
# lock.tcl   start placement and settling figures of the lock run
# ----------------------------------------------------------------------------

namespace eval lock {
    namespace export place drift check_start
}

# ---------------------------------------------------------------- start placement

# Plans the end of the open-loop state. The divider runs by four from the
# feedback edge last_fb with output period t_out, the old reference has rising
# edges at old_phase + k t_ref with high time t_high, and the DTC adds t0 at
# code 0. Returns a dict with the first closed-loop reference edge (edge),
# the feedback edge it meets (feedback), the time the reference source
# switches from the old to the new phase (switch), the time the preset and
# the logic reset are released (release) and the new phase (phase).
#
# The switch falls where both references are low, so that no edge is made or
# lost, and lead edges of the new phase come before the closed-loop one. The
# DTC's delay depends on the time since its last edge (46 ps faster after a
# gap of 9.7 ns than after 8 ns at typical), so those edges give it the
# steady history on which t0 was measured. The first new edge also leaves
# the DTC its rest after the last old one. The release falls after the last
# refd edge before the closed-loop one and the feedback edge before the one
# that is met, so that the phase detector starts from its reset state on
# that pair, and before the new edge, which is the logic's first clock.
proc lock::place {now last_fb t_out old_phase t_ref t_high t0 error {lead 2} {rest 5.5e-9} {margin 0.3e-9}} {
    foreach {name value} [list t_out $t_out t_ref $t_ref t_high $t_high] {
        if {$value <= 0} {
            error "lock: $name must be positive, not $value"
        }
    }
    if {$lead < 1} {
        error "lock: at least one new-phase edge must lead, not $lead"
    }
    if {$last_fb > $now} {
        error "lock: last feedback edge $last_fb lies after the stop at $now"
    }

    # last old edge at or before now
    set first_old [expr {$old_phase + floor(($now - $old_phase) / $t_ref) * $t_ref}]

    for {set n 1} {$n <= 16} {incr n} {
        set feedback [expr {$last_fb + 4 * $n * $t_out}]
        set edge [expr {$feedback + $error - $t0}]
        set previous_fb [expr {$feedback - 4 * $t_out}]
        set first_new [expr {$edge - $lead * $t_ref}]

        # keep old edges up to old_last, then switch in its low time
        for {set kept 0} {$kept < 4} {incr kept} {
            set old_last [expr {$first_old + $kept * $t_ref}]
            if {$first_new < $old_last + $rest} {
                break
            }
            set low_from [expr {max($now, $old_last + $t_high, $first_new - ($t_ref - $t_high)) + $margin}]
            set low_to [expr {min($old_last + $t_ref, $first_new) - $margin}]
            if {$low_from > $low_to} {
                continue
            }
            set release_from [expr {max($now, $edge - $t_ref + $t0, $previous_fb) + $margin}]
            set release_to [expr {min($feedback, $edge) - $margin}]
            if {$release_from > $release_to} {
                continue
            }
            return [dict create \
                edge     $edge \
                feedback $feedback \
                switch   [expr {0.5 * ($low_from + $low_to)}] \
                release  [expr {0.5 * ($release_from + $release_to)}] \
                phase    [expr {$edge - $t_ref * ceil(($edge - $old_phase) / $t_ref)}]]
        }
    }
    error "lock: no reference edge can be placed within sixteen division cycles"
}

# ---------------------------------------------------------------- drift

# Mean of the last quarter of the last count cycles less the mean of the
# first quarter, from loop::phase_errors pairs. A loop that has settled shows
# no drift, while one caught in its overshoot does.
proc lock::drift {errors {count 32}} {
    set window [loop::last_values $errors $count]
    set quarter [expr {$count / 4}]
    set head 0.0
    set tail 0.0
    foreach value [lrange $window 0 $quarter-1] { set head [expr {$head + $value}] }
    foreach value [lrange $window end-[expr {$quarter - 1}] end] { set tail [expr {$tail + $value}] }
    return [expr {($tail - $head) / $quarter}]
}

# ---------------------------------------------------------------- start check

# Fails unless the measured start error lies within tolerance of the
# intended one, because a run from another start state says nothing of the
# intended step.
proc lock::check_start {measured intended tolerance} {
    if {abs($measured - $intended) > $tolerance} {
        error [format "the measured start error %.1f ps is more than %.0f ps from the intended %.0f ps" \
            [expr {$measured * 1e12}] [expr {$tolerance * 1e12}] [expr {$intended * 1e12}]]
    }
    return [expr {$measured - $intended}]
}
