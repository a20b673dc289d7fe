package require Tcl 8.6
package require lansize::reading 0.1
package provide lansize::cascade 0.1

namespace eval lansize::cascade {
    namespace export stages budget temperature figure_from_temperature floor \
        sensitivity digits table

    # the field's rounded kT at 290 K; the exact -173.98 would print the 20 MHz row of a 1.83 dB chain as -99.1
    variable floor_dbm_hz -174.0
    variable reference_kelvin 290.0
}

proc lansize::cascade::ratio {db} {
    expr {10.0 ** ($db / 10.0)}
}

proc lansize::cascade::decibel {ratio} {
    expr {10.0 * log10($ratio)}
}

# stage list, checked and with its numbers read
proc lansize::cascade::stages {list} {
    if {[catch {llength $list} count]} {
        error "stage list is not a Tcl list"
    }
    if {$count == 0} {
        error "stage list is empty"
    }

    set checked {}
    set index 0
    foreach stage $list {
        incr index
        if {[catch {dict size $stage}]} {
            error "stage $index is not a dict of key and value"
        }
        set label "stage $index"
        if {[dict exists $stage name]} {
            set label "stage $index ([dict get $stage name])"
        }

        dict for {key value} $stage {
            if {$key ni {name nf_db gain_db iip3_dbm}} {
                error "$label: key $key is unknown"
            }
        }
        foreach key {name nf_db gain_db} {
            if {![dict exists $stage $key]} {
                error "$label: key $key is missing"
            }
        }
        if {[string trim [dict get $stage name]] eq ""} {
            error "$label: key name is empty"
        }

        set row [dict create name [dict get $stage name]]
        foreach key {nf_db gain_db iip3_dbm} {
            if {![dict exists $stage $key]} continue
            set value [lansize::reading::number [dict get $stage $key]]
            if {$value eq ""} {
                error "$label: key $key is not a number: [dict get $stage $key]"
            }
            dict set row $key $value
        }
        if {[dict get $row nf_db] < 0} {
            error "$label: key nf_db is below 0 dB: [dict get $row nf_db]"
        }
        lappend checked $row
    }
    return $checked
}

# Friis noise, gain and input IIP3 of a chain, with each stage's part
proc lansize::cascade::budget {list} {
    set list [stages $list]

    set factor 0.0
    set gain 1.0
    set inverse 0.0
    set rows {}
    foreach stage $list {
        set stageFactor [ratio [dict get $stage nf_db]]
        set excess [expr {($stageFactor - 1.0) / $gain}]
        set added $excess
        if {[llength $rows] == 0} {
            set added $stageFactor
        }
        set factor [expr {$factor + $added}]

        set term 0.0
        if {[dict exists $stage iip3_dbm]} {
            set term [expr {$gain / [ratio [dict get $stage iip3_dbm]]}]
            set inverse [expr {$inverse + $term}]
        }

        set gain [expr {$gain * [ratio [dict get $stage gain_db]]}]
        lappend rows [dict merge $stage [dict create factor $stageFactor added $added \
            excess $excess iip3_term $term total_gain_db [decibel $gain] \
            total_nf_db [decibel $factor]]]
    }

    # shares of the excess noise factor and of the inverse IIP3
    set excess [expr {$factor - 1.0}]
    set noiseStage ""
    set linearityStage ""
    set greatestNoise 0.0
    set greatestTerm 0.0
    set shared {}
    foreach row $rows {
        set share 0.0
        if {$excess > 0} {
            set share [expr {[dict get $row excess] / $excess}]
        }
        set linearity 0.0
        if {$inverse > 0} {
            set linearity [expr {[dict get $row iip3_term] / $inverse}]
        }
        if {$share > $greatestNoise} {
            set greatestNoise $share
            set noiseStage [dict get $row name]
        }
        if {$linearity > $greatestTerm} {
            set greatestTerm $linearity
            set linearityStage [dict get $row name]
        }
        lappend shared [dict merge $row [dict create share $share linearity_share $linearity]]
    }

    set result [dict create f $factor nf_db [decibel $factor] gain_db [decibel $gain] \
        stages $shared noise_stage $noiseStage linearity_stage $linearityStage]
    if {$inverse > 0} {
        set iip3 [expr {-[decibel $inverse]}]
        dict set result iip3_dbm $iip3
        dict set result oip3_dbm [expr {$iip3 + [decibel $gain]}]
    }
    return $result
}

proc lansize::cascade::Finite {value what} {
    set number [lansize::reading::number $value]
    if {$number eq ""} {
        error "$what is not a number: $value"
    }
    return $number
}

proc lansize::cascade::temperature {nf_db} {
    variable reference_kelvin
    set nf_db [Finite $nf_db "noise figure"]
    if {$nf_db < 0} {
        error "noise figure is below 0 dB: $nf_db"
    }
    expr {$reference_kelvin * ([ratio $nf_db] - 1.0)}
}

proc lansize::cascade::figure_from_temperature {kelvin} {
    variable reference_kelvin
    set kelvin [Finite $kelvin "noise temperature"]
    if {$kelvin < 0} {
        error "noise temperature is below 0 K: $kelvin"
    }
    decibel [expr {1.0 + $kelvin / $reference_kelvin}]
}

# thermal floor in a bandwidth, raised by a noise figure
proc lansize::cascade::floor {bandwidth_hz {nf_db 0}} {
    variable floor_dbm_hz
    set bandwidth_hz [Finite $bandwidth_hz bandwidth]
    set nf_db [Finite $nf_db "noise figure"]
    if {$bandwidth_hz <= 0} {
        error "bandwidth is not above 0 Hz: $bandwidth_hz"
    }
    expr {$floor_dbm_hz + [decibel $bandwidth_hz] + $nf_db}
}

proc lansize::cascade::sensitivity {bandwidth_hz nf_db snr_db} {
    set snr_db [Finite $snr_db "signal-to-noise ratio"]
    expr {[floor $bandwidth_hz $nf_db] + $snr_db}
}

# a figure rounded as printed, without a negative zero
proc lansize::cascade::digits {value places} {
    set text [format %.*f $places $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc lansize::cascade::table {list {bandwidth_hz ""} {snr_db ""}} {
    set result [budget $list]

    set lines {}
    set format {%-28s %7s %8s %9s %7s %8s %8s %11s %9s}
    lappend lines [format $format stage "NF dB" "gain dB" "IIP3 dBm" F "added F" "share %" \
        "sum gain dB" "sum NF dB"]
    foreach row [dict get $result stages] {
        set iip3 -
        if {[dict exists $row iip3_dbm]} {
            set iip3 [digits [dict get $row iip3_dbm] 1]
        }
        lappend lines [format $format [dict get $row name] \
            [digits [dict get $row nf_db] 2] [digits [dict get $row gain_db] 1] $iip3 \
            [digits [dict get $row factor] 3] [digits [dict get $row added] 3] \
            [digits [expr {100.0 * [dict get $row share]}] 1] \
            [digits [dict get $row total_gain_db] 1] [digits [dict get $row total_nf_db] 2]]
    }

    lappend lines ""
    lappend lines "gain        [digits [dict get $result gain_db] 1] dB"
    lappend lines "noise       F [digits [dict get $result f] 3], NF [digits [dict get $result nf_db] 2] dB,\
        [digits [temperature [dict get $result nf_db]] 0] K"
    if {[dict exists $result iip3_dbm]} {
        lappend lines "IIP3        [digits [dict get $result iip3_dbm] 1] dBm at the input,\
            OIP3 [digits [dict get $result oip3_dbm] 1] dBm"
    } else {
        lappend lines "IIP3        no stage has an IIP3"
    }
    if {[dict get $result noise_stage] ne ""} {
        lappend lines "most noise  [dict get $result noise_stage]"
    }
    if {[dict get $result linearity_stage] ne ""} {
        lappend lines "least IIP3  [dict get $result linearity_stage]"
    }

    if {$bandwidth_hz ne ""} {
        set nf [dict get $result nf_db]
        lappend lines "floor       [digits [floor $bandwidth_hz] 1] dBm in [Bandwidth $bandwidth_hz],\
            [digits [floor $bandwidth_hz $nf] 1] dBm with the chain's NF"
        if {$snr_db ne ""} {
            lappend lines "sensitivity [digits [sensitivity $bandwidth_hz $nf $snr_db] 1] dBm at\
                [digits $snr_db 1] dB SNR"
        }
    } elseif {$snr_db ne ""} {
        error "a signal-to-noise ratio needs a bandwidth"
    }
    return [join $lines \n]
}

proc lansize::cascade::Bandwidth {hertz} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz} {
        if {$hertz >= $scale} {
            return "[format %g [expr {$hertz / $scale}]] $unit"
        }
    }
    return "[format %g $hertz] Hz"
}
