# SPICE number parsing shared by the netlist scripts

# Value with an optional scale and an optional F, as Magic writes them (2.5e-15, 0.0073f, 0.95p,
# 5.38u, 2.00006m), or "" when the text is no such value
proc spice_value {text} {
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp -nocase "^($number)(meg|\[fpnumkgt\])?f?\$" $text -> value scale]} {
        return ""
    }
    if {![string is double -strict $value]} {
        return ""
    }
    return [expr {$value * [dict get $scales [string tolower $scale]]}]
}
