# Chopped noise density from the contributions of a noise run

# read every "name = value" line the deck wrote
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set path [file join $folder noise_contributions.txt]
if {[catch {open $path r} channel]} {
    puts stderr "ota_noise_post: no $path"
    exit 1
}
set values [dict create]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
        puts stderr "ota_noise_post: cannot parse '$line' in $path"
        exit 1
    }
    dict set values $name $value
}
close $channel
foreach name {inoise_spectrum onoise_spectrum} {
    if {![dict exists $values $name] || [dict get $values $name] <= 0} {
        puts stderr "ota_noise_post: $path has no positive $name"
        exit 1
    }
}

# add up the leaf terms, flicker noise apart, skipping each device's own
# total, which repeats its parts
set names [dict keys $values]
set white 0.0
set flicker 0.0
set negative 0.0
dict for {name value} $values {
    if {![string match onoise.* $name] || [lsearch -glob $names $name.*] >= 0} {
        continue
    }
    if {[string match *.1overf $name]} {
        set flicker [expr {$flicker + $value}]
    } elseif {$value < 0} {
        set negative [expr {$negative - $value}]
    } else {
        set white [expr {$white + $value}]
    }
}

# The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. Such a
# term is left out of the sum, and the figure is void when it is not small.
set gain [expr {[dict get $values onoise_spectrum] / [dict get $values inoise_spectrum]}]
set chopped [expr {sqrt($white / $gain) * 1e9}]
set unchopped [expr {sqrt(([dict get $values onoise_spectrum]) / $gain) * 1e9}]
puts [format "negative thermal terms: %.3g V^2/Hz against %.3g V^2/Hz of white noise" $negative $white]
puts [format "unchopped_1k_nv = %.4g" $unchopped]
if {$negative > 0.01 * $white} {
    puts stderr "ota_noise_post: negative thermal noise is more than 1% of the white noise"
    exit 1
}
puts [format "vn_1k_nv = %.4g" $chopped]
