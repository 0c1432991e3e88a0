namespace eval spevra {
    variable kit ihp-sg13g2
    variable grid 0.005
    variable here [file dirname [file normalize [info script]]]

    # hv unit device
    variable unit_w 2.0
    variable unit_l 10.0

    variable layers {
        hvndiff hvpdiff hvnfet hvpfet hvndc hvpdc hvpsd hvnsd hvpsc hvnsc
        poly pc m1 m2 m3 m4 m5 via1 via2 via3 via4 nwell
    }
    variable geometry
    array set geometry {}
    variable created {}
}

foreach part {rules base row pair ring route stack mirror core bridge cmim floorplan} {
    source [file join $spevra::here $part.tcl]
}
