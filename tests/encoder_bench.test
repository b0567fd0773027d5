package require tcltest
namespace import -force tcltest::*

source benches/flash3/encoder_codes.tcl

# the encoder bench on the schematic netlist at tt, through signoff sim
test encoder-bench-schematic "the schematic encoder gives the fixture's code at every valid thermometer code" -body {
    set out build/tests/encoder_bench
    file delete -force $out
    exec signoff sim signoff/flash3.toml encoder --corner tt --schematic --out $out
    set data [encoder_codes::read_data $out/spec/encoder/tt/encoder.dat]
    set wrong {}
    foreach row [flash3::read_table tests/fixtures/thermometer_table.tsv] {
        set thermometer [dict get $row thermometer]
        set code [encoder_codes::decode $data [encoder_codes::word $thermometer]]
        if {$code != [dict get $row code]} {
            lappend wrong "$thermometer gives $code, not [dict get $row code]"
        }
    }
    set wrong
} -result {}

# square law with the sizing tool's tt fit (vtn 0.7621 V, vtp -0.8069 V, r = kn/kp = 3.1404):
# one n finger in triode against four series p fingers in saturation, taken as W/L = 1/4
proc encoder_hand_low {vdd vtn vtp r fingers} {
    set drive [expr {$vdd - $vtn}]
    set pull [expr {($vdd + $vtp) ** 2 / ($r * $fingers)}]
    expr {$drive - sqrt($drive ** 2 - $pull)}
}

test encoder-bench-hand-low "hand calculation of the bit-line low level at tt, 0.0994 V" -body {
    format %.4f [encoder_hand_low 3.3 0.7621 -0.8069 3.1404 4]
} -result 0.0994

# extracted run recorded from signoff sim signoff/flash3.toml encoder --corner tt --out build/flash3_enc_ext
test encoder-bench-hand-against-extracted "the extracted tt low level lies within 30% of the hand calculation" -body {
    set data [encoder_codes::read_data tests/cases/encoder_tt_extracted.dat]
    set table [flash3::read_table tests/fixtures/thermometer_table.tsv]
    set simulated [dict get [encoder_codes::figures $data $table] bitline_low_v]
    set hand [encoder_hand_low 3.3 0.7621 -0.8069 3.1404 4]
    list [format %.4f $simulated] [expr {abs($hand - $simulated) <= 0.3 * $simulated}]
} -result {0.0827 1}
